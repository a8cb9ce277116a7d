# ----------------------------------------------------------------------
# tall_map.yaml: mirror map of seventeen rows, over the maximum
# ----------------------------------------------------------------------

cell: tall_map
about: mirror map of seventeen rows, over the maximum
primitive: mirror
device: pfet_01v8
ports: [VBP, IOUT, VDD]
unit: {w: 1.5, l: 1.0, fingers: 2}
source: VDD
gate: VBP
groups:
  R: {units: 17, drain: VBP}
pattern:
  - R
  - R
  - R
  - R
  - R
  - R
  - R
  - R
  - R
  - R
  - R
  - R
  - R
  - R
  - R
  - R
  - R
dummies: 1
ring: nwell
rail: VDD
