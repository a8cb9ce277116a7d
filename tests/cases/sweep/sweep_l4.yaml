# ----------------------------------------------------------------------
# sweep_l4.yaml: NMOS mirror of 4 um channels, two dummies
# ----------------------------------------------------------------------

cell: sweep_l4
about: NMOS mirror of 4 um channels, two dummies
primitive: mirror
device: nfet_01v8
ports: [VBN, IOUT, VSS]
unit: {w: 1.0, l: 4.0, fingers: 2}
source: VSS
gate: VBN
groups:
  R: {units: 1, drain: VBN}
  A: {units: 2, drain: IOUT}
pattern: interdigitated
dummies: 2
ring: ptap
rail: VSS
