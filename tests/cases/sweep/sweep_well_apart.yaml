# ----------------------------------------------------------------------
# sweep_well_apart.yaml: PMOS groups in a well on a spare net
# ----------------------------------------------------------------------

cell: sweep_well_apart
about: four PMOS groups in a well on a net that no device terminal uses
primitive: diffpair
device: pfet_01v8
ports: [G1, G2, G3, G4, D1, D2, D3, D4, VDD, WELL]
unit: {w: 2.0, l: 0.5, fingers: 2}
source: VDD
groups:
  A: {units: 2, gate: G1, drain: D1}
  B: {units: 2, gate: G2, drain: D2}
  C: {units: 2, gate: G3, drain: D3}
  D: {units: 2, gate: G4, drain: D4}
pattern: ABBA
dummies: 1
ring: nwell
rail: WELL
