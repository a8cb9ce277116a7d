# ----------------------------------------------------------------------
# sweep_l10.yaml: PMOS pair at the longest channel
# ----------------------------------------------------------------------

cell: sweep_l10
about: PMOS pair at the longest channel
primitive: diffpair
device: pfet_01v8
ports: [INP, INN, OUTN, OUTP, TAIL, VDD]
unit: {w: 2.0, l: 10.0, fingers: 2}
source: TAIL
groups:
  A: {units: 2, gate: INP, drain: OUTN}
  B: {units: 2, gate: INN, drain: OUTP}
pattern: ABBA
dummies: 1
ring: nwell
rail: VDD
