# ----------------------------------------------------------------------
# rows_at_most.yaml: mirror map of sixteen rows, the maximum
# ----------------------------------------------------------------------

cell: rows_at_most
about: mirror map of sixteen rows, the maximum
primitive: mirror
device: pfet_01v8
ports: [VBP, IOUT, VDD]
unit: {w: 1.5, l: 1.0, fingers: 2}
source: VDD
gate: VBP
groups:
  R: {units: 16, drain: VBP}
  A: {units: 16, drain: IOUT}
pattern:
  - RA
  - AR
  - RA
  - AR
  - RA
  - AR
  - RA
  - AR
  - RA
  - AR
  - RA
  - AR
  - RA
  - AR
  - RA
  - AR
dummies: 1
ring: nwell
rail: VDD
