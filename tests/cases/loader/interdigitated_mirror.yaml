# ----------------------------------------------------------------------
# interdigitated_mirror.yaml: mirror placed by the named pattern interdigitated
# ----------------------------------------------------------------------

cell: interdigitated_mirror
about: mirror placed by the named pattern interdigitated
primitive: mirror
device: pfet_01v8
ports: [VBP, IOUT, VDD]
unit: {w: 1.5, l: 1.0, fingers: 2}
source: VDD
gate: VBP
groups:
  R: {units: 2, drain: VBP}
  A: {units: 6, drain: IOUT}
pattern: interdigitated
dummies: 1
ring: nwell
rail: VDD
