# ----------------------------------------------------------------------
# abba_two_odd.yaml: ABBA with two groups of odd count
# ----------------------------------------------------------------------

cell: abba_two_odd
about: ABBA with two groups of odd count
primitive: diffpair
device: nfet_01v8
ports: [INP, INN, OUTN, OUTP, TAIL, VSS]
unit: {w: 2.0, l: 0.5, fingers: 2}
source: TAIL
groups:
  A: {units: 3, gate: INP, drain: OUTN}
  B: {units: 1, gate: INN, drain: OUTP}
pattern: ABBA
dummies: 1
ring: ptap
rail: VSS
