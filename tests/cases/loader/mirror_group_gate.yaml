# ----------------------------------------------------------------------
# mirror_group_gate.yaml: mirror group naming its own gate
# ----------------------------------------------------------------------

cell: mirror_group_gate
about: mirror group naming its own gate
primitive: mirror
device: pfet_01v8
ports: [VBP, IOUT, VDD]
unit: {w: 1.5, l: 1.0, fingers: 2}
source: VDD
gate: VBP
groups:
  R: {units: 4, drain: VBP}
  A: {units: 4, gate: VBP, drain: IOUT}
pattern:
  - RAR
  - A.A
  - RAR
dummies: 1
ring: nwell
rail: VDD
