# ----------------------------------------------------------------------
# floating_well_mirror.yaml: PMOS mirror in a well off VDD
# ----------------------------------------------------------------------

cell: floating_well_mirror
about: PMOS mirror in a well off VDD
primitive: mirror
device: pfet_01v8
ports: [VBP, IOUT, TOP]
unit: {w: 1.5, l: 1.0, fingers: 2}
source: TOP
gate: VBP
groups:
  R: {units: 2, drain: VBP}
  A: {units: 2, drain: IOUT}
pattern: ABBA
dummies: 1
ring: nwell
rail: TOP
