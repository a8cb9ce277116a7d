# ----------------------------------------------------------------------
# abba_pair_four.yaml: diffpair of four units a group, ABBA
# ----------------------------------------------------------------------

cell: abba_pair_four
about: diffpair of four units a group, ABBA
primitive: diffpair
device: nfet_01v8
ports: [INP, INN, OUTN, OUTP, TAIL, VSS]
unit: {w: 2.0, l: 0.5, fingers: 2}
source: TAIL
groups:
  A: {units: 4, gate: INP, drain: OUTN}
  B: {units: 4, gate: INN, drain: OUTP}
pattern: ABBA
dummies: 1
ring: ptap
rail: VSS
