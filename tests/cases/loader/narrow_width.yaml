# ----------------------------------------------------------------------
# narrow_width.yaml: width one grid step below the minimum
# ----------------------------------------------------------------------

cell: narrow_width
about: width one grid step below the minimum
primitive: diffpair
device: nfet_01v8
ports: [INP, INN, OUTN, OUTP, TAIL, VSS]
unit: {w: 0.415, l: 0.5, fingers: 2}
source: TAIL
groups:
  A: {units: 2, gate: INP, drain: OUTN}
  B: {units: 2, gate: INN, drain: OUTP}
pattern: [ABBA]
dummies: 1
ring: ptap
rail: VSS
