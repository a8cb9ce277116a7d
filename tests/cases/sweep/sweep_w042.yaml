# ----------------------------------------------------------------------
# sweep_w042.yaml: narrowest NMOS pair, shortest channel
# ----------------------------------------------------------------------

cell: sweep_w042
about: narrowest NMOS pair, shortest channel
primitive: diffpair
device: nfet_01v8
ports: [INP, INN, OUTN, OUTP, TAIL, VSS]
unit: {w: 0.42, l: 0.15, fingers: 2}
source: TAIL
groups:
  A: {units: 2, gate: INP, drain: OUTN}
  B: {units: 2, gate: INN, drain: OUTP}
pattern: ABBA
dummies: 1
ring: ptap
rail: VSS
