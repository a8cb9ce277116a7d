# ----------------------------------------------------------------------
# sweep_w0625.yaml: NMOS pair just below two contacts
# ----------------------------------------------------------------------

cell: sweep_w0625
about: NMOS pair just below two contacts
primitive: diffpair
device: nfet_01v8
ports: [INP, INN, OUTN, OUTP, TAIL, VSS]
unit: {w: 0.625, l: 0.15, fingers: 2}
source: TAIL
groups:
  A: {units: 2, gate: INP, drain: OUTN}
  B: {units: 2, gate: INN, drain: OUTP}
pattern: ABBA
dummies: 1
ring: ptap
rail: VSS
