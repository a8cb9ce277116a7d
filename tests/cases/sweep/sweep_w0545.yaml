# ----------------------------------------------------------------------
# sweep_w0545.yaml: NMOS pair of 0.545 um units
# ----------------------------------------------------------------------

cell: sweep_w0545
about: NMOS pair of 0.545 um units
primitive: diffpair
device: nfet_01v8
ports: [INP, INN, OUTN, OUTP, TAIL, VSS]
unit: {w: 0.545, l: 0.15, fingers: 2}
source: TAIL
groups:
  A: {units: 2, gate: INP, drain: OUTN}
  B: {units: 2, gate: INN, drain: OUTP}
pattern: ABBA
dummies: 1
ring: ptap
rail: VSS
