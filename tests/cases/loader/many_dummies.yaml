# ----------------------------------------------------------------------
# many_dummies.yaml: three dummies, over the maximum
# ----------------------------------------------------------------------

cell: many_dummies
about: three dummies, over the maximum
primitive: diffpair
device: nfet_01v8
ports: [INP, INN, OUTN, OUTP, TAIL, VSS]
unit: {w: 2.0, l: 0.5, fingers: 2}
source: TAIL
groups:
  A: {units: 2, gate: INP, drain: OUTN}
  B: {units: 2, gate: INN, drain: OUTP}
pattern: [ABBA]
dummies: 3
ring: ptap
rail: VSS
