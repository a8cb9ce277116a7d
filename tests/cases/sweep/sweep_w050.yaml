# ----------------------------------------------------------------------
# sweep_w050.yaml: PMOS pair of 0.5 um units
# ----------------------------------------------------------------------

cell: sweep_w050
about: PMOS pair of 0.5 um units
primitive: diffpair
device: pfet_01v8
ports: [INP, INN, OUTN, OUTP, TAIL, VDD]
unit: {w: 0.5, l: 0.15, fingers: 2}
source: TAIL
groups:
  A: {units: 2, gate: INP, drain: OUTN}
  B: {units: 2, gate: INN, drain: OUTP}
pattern: [ABBA]
dummies: 1
ring: nwell
rail: VDD
