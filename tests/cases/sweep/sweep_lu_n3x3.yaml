# ----------------------------------------------------------------------
# sweep_lu_n3x3.yaml: NMOS mirror, 3 x 3 wide units
# ----------------------------------------------------------------------

cell: sweep_lu_n3x3
about: NMOS mirror, 3 x 3 wide units
primitive: mirror
device: nfet_01v8
ports: [VBN, IA, IB, VSS]
unit: {w: 7.575, l: 1.985, fingers: 6}
source: VSS
gate: VBN
groups:
  R: {units: 1, drain: VBN}
  A: {units: 4, drain: IA}
  B: {units: 4, drain: IB}
pattern:
  - ABA
  - BRB
  - ABA
dummies: 1
ring: ptap
rail: VSS
