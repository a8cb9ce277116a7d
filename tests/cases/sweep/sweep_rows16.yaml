# ----------------------------------------------------------------------
# sweep_rows16.yaml: PMOS mirror map of sixteen rows
# ----------------------------------------------------------------------

cell: sweep_rows16
about: PMOS mirror map of sixteen rows
primitive: mirror
device: pfet_01v8
ports: [VBP, IOUT, VDD]
unit: {w: 0.42, l: 0.15, fingers: 2}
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
