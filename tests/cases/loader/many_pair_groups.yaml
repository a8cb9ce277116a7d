# ----------------------------------------------------------------------
# many_pair_groups.yaml: diffpair of five groups, over the maximum
# ----------------------------------------------------------------------

cell: many_pair_groups
about: diffpair of five groups, over the maximum
primitive: diffpair
device: nfet_01v8
ports: [INP, INN, IN3, IN4, IN5, OUTN, OUTP, OUT3, OUT4, OUT5, TAIL, VSS]
unit: {w: 2.0, l: 0.5, fingers: 2}
source: TAIL
groups:
  A: {units: 2, gate: INP, drain: OUTN}
  B: {units: 2, gate: INN, drain: OUTP}
  C: {units: 2, gate: IN3, drain: OUT3}
  D: {units: 2, gate: IN4, drain: OUT4}
  E: {units: 2, gate: IN5, drain: OUT5}
pattern: [ABCDEEDCBA]
dummies: 1
ring: ptap
rail: VSS
