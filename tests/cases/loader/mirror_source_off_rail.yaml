# ----------------------------------------------------------------------
# mirror_source_off_rail.yaml: mirror whose source is not its rail
# ----------------------------------------------------------------------

cell: mirror_source_off_rail
about: mirror whose source is not its rail
primitive: mirror
device: pfet_01v8
ports: [VBP, IOUT, VS, VDD]
unit: {w: 1.5, l: 1.0, fingers: 2}
source: VS
gate: VBP
groups:
  R: {units: 2, drain: VBP}
  A: {units: 2, drain: IOUT}
pattern: [ARRA]
dummies: 1
ring: nwell
rail: VDD
