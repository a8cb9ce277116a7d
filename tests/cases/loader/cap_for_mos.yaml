# ----------------------------------------------------------------------
# cap_for_mos.yaml: MiM capacitor given to a diffpair
# ----------------------------------------------------------------------

cell: cap_for_mos
about: MiM capacitor given to a diffpair
primitive: diffpair
device: cap_mim_m3_1
ports: [INP, INN, OUTN, OUTP, TAIL, VSS]
unit: {w: 2.0, l: 0.5, fingers: 2}
source: TAIL
groups:
  A: {units: 2, gate: INP, drain: OUTN}
  B: {units: 2, gate: INN, drain: OUTP}
pattern: [ABBA]
dummies: 1
ring: ptap
rail: VSS
