# ----------------------------------------------------------------------
# mirror_with_dummy.yaml: mirror with a dummy at the centre
# ----------------------------------------------------------------------

cell: mirror_with_dummy
about: mirror with a dummy at the centre
primitive: mirror
device: pfet_01v8
ports: [VBP, IOUT, VDD]
unit: {w: 1.5, l: 1.0, fingers: 2}
source: VDD
gate: VBP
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
