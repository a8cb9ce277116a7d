# ----------------------------------------------------------------------
# nan_width.yaml: width given as not-a-number
# ----------------------------------------------------------------------

cell: nan_width
about: width given as not-a-number
primitive: diffpair
device: nfet_01v8
ports: [INP, INN, OUTN, OUTP, TAIL, VSS]
unit: {w: .nan, l: 0.5, fingers: 2}
source: TAIL
groups:
  A: {units: 2, gate: INP, drain: OUTN}
  B: {units: 2, gate: INN, drain: OUTP}
pattern: [ABBA]
dummies: 1
ring: ptap
rail: VSS
