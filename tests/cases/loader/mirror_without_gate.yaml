# ----------------------------------------------------------------------
# mirror_without_gate.yaml: mirror with no common gate
# ----------------------------------------------------------------------

cell: mirror_without_gate
about: mirror with no common gate
primitive: mirror
device: pfet_01v8
ports: [VBP, IOUT, VDD]
unit: {w: 1.5, l: 1.0, fingers: 2}
source: VDD
groups:
  R: {units: 4, drain: VBP}
  A: {units: 4, drain: IOUT}
pattern:
  - RAR
  - A.A
  - RAR
dummies: 1
ring: nwell
rail: VDD
