# ----------------------------------------------------------------------
# sweep_row16.yaml: NMOS pair in a row of sixteen units
# ----------------------------------------------------------------------

cell: sweep_row16
about: NMOS pair in a row of sixteen units
primitive: diffpair
device: nfet_01v8
ports: [INP, INN, OUTN, OUTP, TAIL, VSS]
unit: {w: 0.42, l: 0.15, fingers: 2}
source: TAIL
groups:
  A: {units: 8, gate: INP, drain: OUTN}
  B: {units: 8, gate: INN, drain: OUTP}
pattern: ABBA
dummies: 1
ring: ptap
rail: VSS
