# ----------------------------------------------------------------------
# dummies_at_most.yaml: two dummies, the maximum
# ----------------------------------------------------------------------

cell: dummies_at_most
about: two dummies, the maximum
primitive: diffpair
device: nfet_01v8
ports: [INP, INN, OUTN, OUTP, TAIL, VSS]
unit: {w: 2.0, l: 0.5, fingers: 2}
source: TAIL
groups:
  A: {units: 2, gate: INP, drain: OUTN}
  B: {units: 2, gate: INN, drain: OUTP}
pattern: [ABBA]
dummies: 2
ring: ptap
rail: VSS
