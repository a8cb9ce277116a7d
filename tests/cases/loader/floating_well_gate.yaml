# ----------------------------------------------------------------------
# floating_well_gate.yaml: PMOS pair in a well on one group's gate
# ----------------------------------------------------------------------

cell: floating_well_gate
about: PMOS pair in a well on one group's gate
primitive: diffpair
device: pfet_01v8
ports: [TOP, VDD, GATE, PASS]
unit: {w: 1.0, l: 0.15, fingers: 2}
source: VDD
groups:
  A: {units: 2, gate: PASS, drain: GATE}
  B: {units: 2, gate: TOP, drain: GATE}
pattern: ABBA
dummies: 1
ring: nwell
rail: TOP
