# ----------------------------------------------------------------------
# sweep_lu_n3x5.yaml: NMOS mirror, 3 x 5 long units, two dummies
# ----------------------------------------------------------------------

cell: sweep_lu_n3x5
about: NMOS mirror, 3 x 5 long units, two dummies
primitive: mirror
device: nfet_01v8
ports: [VBN, IA, IB, VSS]
unit: {w: 0.9, l: 3.655, fingers: 2}
source: VSS
gate: VBN
groups:
  R: {units: 3, drain: VBN}
  A: {units: 6, drain: IA}
  B: {units: 6, drain: IB}
pattern:
  - ABRBA
  - BARAB
  - ABRBA
dummies: 2
ring: ptap
rail: VSS
