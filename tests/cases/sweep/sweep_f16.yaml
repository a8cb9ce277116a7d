# ----------------------------------------------------------------------
# sweep_f16.yaml: PMOS pair of sixteen fingers at the widest unit
# ----------------------------------------------------------------------

cell: sweep_f16
about: PMOS pair of sixteen fingers at the widest unit
primitive: diffpair
device: pfet_01v8
ports: [INP, INN, OUTN, OUTP, TAIL, VDD]
unit: {w: 10.0, l: 0.15, fingers: 16}
source: TAIL
groups:
  A: {units: 2, gate: INP, drain: OUTN}
  B: {units: 2, gate: INN, drain: OUTP}
pattern: ABBA
dummies: 1
ring: nwell
rail: VDD
