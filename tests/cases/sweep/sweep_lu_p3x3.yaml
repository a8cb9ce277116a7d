# ----------------------------------------------------------------------
# sweep_lu_p3x3.yaml: PMOS mirror, 3 x 3 units of six fingers
# ----------------------------------------------------------------------

cell: sweep_lu_p3x3
about: PMOS mirror, 3 x 3 units of six fingers
primitive: mirror
device: pfet_01v8
ports: [VBP, IA, IB, VDD]
unit: {w: 0.975, l: 1.125, fingers: 6}
source: VDD
gate: VBP
groups:
  R: {units: 1, drain: VBP}
  A: {units: 4, drain: IA}
  B: {units: 4, drain: IB}
pattern:
  - ABA
  - BRB
  - ABA
dummies: 1
ring: nwell
rail: VDD
