# ----------------------------------------------------------------------
# sweep_w063.yaml: PMOS pair at two contacts
# ----------------------------------------------------------------------

cell: sweep_w063
about: PMOS pair at two contacts
primitive: diffpair
device: pfet_01v8
ports: [INP, INN, OUTN, OUTP, TAIL, VDD]
unit: {w: 0.63, l: 0.15, fingers: 2}
source: TAIL
groups:
  A: {units: 2, gate: INP, drain: OUTN}
  B: {units: 2, gate: INN, drain: OUTP}
pattern: ABBA
dummies: 1
ring: nwell
rail: VDD
