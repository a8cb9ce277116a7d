# ----------------------------------------------------------------------
# row_at_most.yaml: row of sixteen units, the maximum
# ----------------------------------------------------------------------

cell: row_at_most
about: row of sixteen units, the maximum
primitive: diffpair
device: nfet_01v8
ports: [INP, INN, OUTN, OUTP, TAIL, VSS]
unit: {w: 2.0, l: 0.5, fingers: 2}
source: TAIL
groups:
  A: {units: 8, gate: INP, drain: OUTN}
  B: {units: 8, gate: INN, drain: OUTP}
pattern: [ABBAABBAABBAABBA]
dummies: 1
ring: ptap
rail: VSS
