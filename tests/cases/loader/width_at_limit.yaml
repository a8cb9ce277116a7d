# ----------------------------------------------------------------------
# width_at_limit.yaml: width exactly at the minimum
# ----------------------------------------------------------------------

cell: width_at_limit
about: width exactly at the minimum
primitive: diffpair
device: nfet_01v8
ports: [INP, INN, OUTN, OUTP, TAIL, VSS]
unit: {w: 0.42, l: 0.5, fingers: 2}
source: TAIL
groups:
  A: {units: 2, gate: INP, drain: OUTN}
  B: {units: 2, gate: INN, drain: OUTP}
pattern: [ABBA]
dummies: 1
ring: ptap
rail: VSS
