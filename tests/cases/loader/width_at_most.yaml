# ----------------------------------------------------------------------
# width_at_most.yaml: width exactly at the maximum
# ----------------------------------------------------------------------

cell: width_at_most
about: width exactly at the maximum
primitive: diffpair
device: nfet_01v8
ports: [INP, INN, OUTN, OUTP, TAIL, VSS]
unit: {w: 10.0, l: 0.5, fingers: 2}
source: TAIL
groups:
  A: {units: 2, gate: INP, drain: OUTN}
  B: {units: 2, gate: INN, drain: OUTP}
pattern: [ABBA]
dummies: 1
ring: ptap
rail: VSS
