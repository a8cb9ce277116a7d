# ----------------------------------------------------------------------
# abba_odd_centre.yaml: mirror by ABBA with one odd group at the centre
# ----------------------------------------------------------------------

cell: abba_odd_centre
about: mirror by ABBA with one odd group at the centre
primitive: mirror
device: pfet_01v8
ports: [VBP, IOUT, VDD]
unit: {w: 1.5, l: 1.0, fingers: 2}
source: VDD
gate: VBP
groups:
  R: {units: 1, drain: VBP}
  A: {units: 4, drain: IOUT}
pattern: ABBA
dummies: 1
ring: nwell
rail: VDD
