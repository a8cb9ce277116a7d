# ----------------------------------------------------------------------
# length_at_limit.yaml: length exactly at the minimum
# ----------------------------------------------------------------------

cell: length_at_limit
about: length exactly at the minimum
primitive: diffpair
device: nfet_01v8
ports: [INP, INN, OUTN, OUTP, TAIL, VSS]
unit: {w: 2.0, l: 0.15, fingers: 2}
source: TAIL
groups:
  A: {units: 2, gate: INP, drain: OUTN}
  B: {units: 2, gate: INN, drain: OUTP}
pattern: [ABBA]
dummies: 1
ring: ptap
rail: VSS
