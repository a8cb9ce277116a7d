# ----------------------------------------------------------------------
# sweep_w097.yaml: NMOS pair at three contacts
# ----------------------------------------------------------------------

cell: sweep_w097
about: NMOS pair at three contacts
primitive: diffpair
device: nfet_01v8
ports: [INP, INN, OUTN, OUTP, TAIL, VSS]
unit: {w: 0.97, l: 0.3, fingers: 2}
source: TAIL
groups:
  A: {units: 2, gate: INP, drain: OUTN}
  B: {units: 2, gate: INN, drain: OUTP}
pattern: ABBA
dummies: 1
ring: ptap
rail: VSS
