# ----------------------------------------------------------------------
# sweep_f6.yaml: NMOS pair of six fingers, two dummies
# ----------------------------------------------------------------------

cell: sweep_f6
about: NMOS pair of six fingers, two dummies
primitive: diffpair
device: nfet_01v8
ports: [INP, INN, OUTN, OUTP, TAIL, VSS]
unit: {w: 1.2, l: 0.5, fingers: 6}
source: TAIL
groups:
  A: {units: 2, gate: INP, drain: OUTN}
  B: {units: 2, gate: INN, drain: OUTP}
pattern: ABBA
dummies: 2
ring: ptap
rail: VSS
