# ----------------------------------------------------------------------
# many_fingers.yaml: eighteen fingers, over the maximum
# ----------------------------------------------------------------------

cell: many_fingers
about: eighteen fingers, over the maximum
primitive: diffpair
device: nfet_01v8
ports: [INP, INN, OUTN, OUTP, TAIL, VSS]
unit: {w: 2.0, l: 0.5, fingers: 18}
source: TAIL
groups:
  A: {units: 2, gate: INP, drain: OUTN}
  B: {units: 2, gate: INN, drain: OUTP}
pattern: [ABBA]
dummies: 1
ring: ptap
rail: VSS
