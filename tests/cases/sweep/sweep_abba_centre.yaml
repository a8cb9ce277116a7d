# ----------------------------------------------------------------------
# sweep_abba_centre.yaml: PMOS mirror by ABBA with an odd reference
# ----------------------------------------------------------------------

cell: sweep_abba_centre
about: PMOS mirror by ABBA with an odd reference
primitive: mirror
device: pfet_01v8
ports: [VBP, IOUT, IOUT2, VDD]
unit: {w: 0.7, l: 1.0, fingers: 4}
source: VDD
gate: VBP
groups:
  R: {units: 3, drain: VBP}
  A: {units: 4, drain: IOUT}
  B: {units: 2, drain: IOUT2}
pattern: ABBA
dummies: 1
ring: nwell
rail: VDD
