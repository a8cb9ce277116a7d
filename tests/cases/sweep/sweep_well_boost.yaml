# ----------------------------------------------------------------------
# sweep_well_boost.yaml: PMOS boost devices in a well on the plate
# ----------------------------------------------------------------------

cell: sweep_well_boost
about: PMOS precharge and transfer devices of a boosted switch, well on the top plate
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
