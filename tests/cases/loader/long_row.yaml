# ----------------------------------------------------------------------
# long_row.yaml: row of eighteen units, over the maximum
# ----------------------------------------------------------------------

cell: long_row
about: row of eighteen units, over the maximum
primitive: diffpair
device: nfet_01v8
ports: [INP, INN, OUTN, OUTP, TAIL, VSS]
unit: {w: 2.0, l: 0.5, fingers: 2}
source: TAIL
groups:
  A: {units: 9, gate: INP, drain: OUTN}
  B: {units: 9, gate: INN, drain: OUTP}
pattern: [ABBAABBAAAABBAABBA]
dummies: 1
ring: ptap
rail: VSS
