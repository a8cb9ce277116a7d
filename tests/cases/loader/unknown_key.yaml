# ----------------------------------------------------------------------
# unknown_key.yaml: unit carries an unknown width key
# ----------------------------------------------------------------------

cell: unknown_key
about: unit carries an unknown width key
primitive: diffpair
device: nfet_01v8
ports: [INP, INN, OUTN, OUTP, TAIL, VSS]
unit: {w: 2.0, l: 0.5, fingers: 2, width: 2.0}
source: TAIL
groups:
  A: {units: 2, gate: INP, drain: OUTN}
  B: {units: 2, gate: INN, drain: OUTP}
pattern: [ABBA]
dummies: 1
ring: ptap
rail: VSS
