# ----------------------------------------------------------------------
# sweep_lu_p2x4.yaml: PMOS mirror, 2 x 4 long units
# ----------------------------------------------------------------------

cell: sweep_lu_p2x4
about: PMOS mirror, 2 x 4 long units
primitive: mirror
device: pfet_01v8
ports: [VBP, IA, VDD]
unit: {w: 2.995, l: 2.565, fingers: 2}
source: VDD
gate: VBP
groups:
  R: {units: 4, drain: VBP}
  A: {units: 4, drain: IA}
pattern:
  - RAAR
  - ARRA
dummies: 1
ring: nwell
rail: VDD
