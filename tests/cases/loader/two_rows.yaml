# ----------------------------------------------------------------------
# two_rows.yaml: diffpair spread over two rows
# ----------------------------------------------------------------------

cell: two_rows
about: diffpair spread over two rows
primitive: diffpair
device: nfet_01v8
ports: [INP, INN, OUTN, OUTP, TAIL, VSS]
unit: {w: 2.0, l: 0.5, fingers: 2}
source: TAIL
groups:
  A: {units: 2, gate: INP, drain: OUTN}
  B: {units: 2, gate: INN, drain: OUTP}
pattern: [AB, BA]
dummies: 1
ring: ptap
rail: VSS
