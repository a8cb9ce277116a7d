# ----------------------------------------------------------------------
# sweep_quad.yaml: NMOS pair of four groups
# ----------------------------------------------------------------------

cell: sweep_quad
about: NMOS pair of four groups
primitive: diffpair
device: nfet_01v8
ports: [IN1, IN2, IN3, IN4, OUT1, OUT2, OUT3, OUT4, TAIL, VSS]
unit: {w: 0.8, l: 0.5, fingers: 2}
source: TAIL
groups:
  A: {units: 2, gate: IN1, drain: OUT1}
  B: {units: 2, gate: IN2, drain: OUT2}
  C: {units: 2, gate: IN3, drain: OUT3}
  D: {units: 2, gate: IN4, drain: OUT4}
pattern: ABBA
dummies: 1
ring: ptap
rail: VSS
