# ----------------------------------------------------------------------
# pair_groups_at_most.yaml: diffpair of four groups, the maximum
# ----------------------------------------------------------------------

cell: pair_groups_at_most
about: diffpair of four groups, the maximum
primitive: diffpair
device: nfet_01v8
ports: [INP, INN, IN3, IN4, OUTN, OUTP, OUT3, OUT4, TAIL, VSS]
unit: {w: 2.0, l: 0.5, fingers: 2}
source: TAIL
groups:
  A: {units: 2, gate: INP, drain: OUTN}
  B: {units: 2, gate: INN, drain: OUTP}
  C: {units: 2, gate: IN3, drain: OUT3}
  D: {units: 2, gate: IN4, drain: OUT4}
pattern: [ABCDDCBA]
dummies: 1
ring: ptap
rail: VSS
