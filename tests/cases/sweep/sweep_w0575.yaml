# ----------------------------------------------------------------------
# sweep_w0575.yaml: PMOS pair of 0.575 um units
# ----------------------------------------------------------------------

cell: sweep_w0575
about: PMOS pair of 0.575 um units
primitive: diffpair
device: pfet_01v8
ports: [INP, INN, OUTN, OUTP, TAIL, VDD]
unit: {w: 0.575, l: 0.5, fingers: 2}
source: TAIL
groups:
  A: {units: 2, gate: INP, drain: OUTN}
  B: {units: 2, gate: INN, drain: OUTP}
pattern: ABBA
dummies: 1
ring: nwell
rail: VDD
