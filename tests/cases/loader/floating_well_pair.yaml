# ----------------------------------------------------------------------
# floating_well_pair.yaml: PMOS pair in a well on a capacitor's top plate
# ----------------------------------------------------------------------

cell: floating_well_pair
about: PMOS pair in a well on a capacitor's top plate
primitive: diffpair
device: pfet_01v8
ports: [TOP, VDD, GATE, PASS]
unit: {w: 1.0, l: 0.15, fingers: 2}
source: TOP
groups:
  A: {units: 2, gate: GATE, drain: VDD}
  B: {units: 2, gate: PASS, drain: GATE}
pattern: ABBA
dummies: 1
ring: nwell
rail: TOP
