# ----------------------------------------------------------------------
# floating_well_drain.yaml: PMOS pair in a well on one group's drain
# ----------------------------------------------------------------------

cell: floating_well_drain
about: PMOS pair in a well on one group's drain
primitive: diffpair
device: pfet_01v8
ports: [VDD, GATE, TOP, PASS]
unit: {w: 1.0, l: 0.15, fingers: 2}
source: VDD
groups:
  A: {units: 2, gate: GATE, drain: TOP}
  B: {units: 2, gate: PASS, drain: GATE}
pattern: ABBA
dummies: 1
ring: nwell
rail: TOP
