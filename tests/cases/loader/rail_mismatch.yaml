# ----------------------------------------------------------------------
# rail_mismatch.yaml: NMOS pair tied to the VDD rail
# ----------------------------------------------------------------------

cell: rail_mismatch
about: NMOS pair tied to the VDD rail
primitive: diffpair
device: nfet_01v8
ports: [INP, INN, OUTN, OUTP, TAIL, VDD]
unit: {w: 2.0, l: 0.5, fingers: 2}
source: TAIL
groups:
  A: {units: 2, gate: INP, drain: OUTN}
  B: {units: 2, gate: INN, drain: OUTP}
pattern: [ABBA]
dummies: 1
ring: ptap
rail: VDD
