# ----------------------------------------------------------------------
# largest_pair.yaml: diffpair at every maximum of the loader
# ----------------------------------------------------------------------

cell: largest_pair
about: diffpair at every maximum of the loader
primitive: diffpair
device: nfet_01v8
ports: [IN1, IN2, IN3, IN4, OUT1, OUT2, OUT3, OUT4, TAIL, VSS]
unit: {w: 10.0, l: 10.0, fingers: 16}
source: TAIL
groups:
  A: {units: 4, gate: IN1, drain: OUT1}
  B: {units: 4, gate: IN2, drain: OUT2}
  C: {units: 4, gate: IN3, drain: OUT3}
  D: {units: 4, gate: IN4, drain: OUT4}
pattern: ABBA
dummies: 2
ring: ptap
rail: VSS
