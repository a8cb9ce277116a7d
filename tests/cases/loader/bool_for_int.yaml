# ----------------------------------------------------------------------
# bool_for_int.yaml: dummy count given as a boolean
# ----------------------------------------------------------------------

cell: bool_for_int
about: dummy count given as a boolean
primitive: diffpair
device: nfet_01v8
ports: [INP, INN, OUTN, OUTP, TAIL, VSS]
unit: {w: 2.0, l: 0.5, fingers: 2}
source: TAIL
groups:
  A: {units: 2, gate: INP, drain: OUTN}
  B: {units: 2, gate: INN, drain: OUTP}
pattern: [ABBA]
dummies: true
ring: ptap
rail: VSS
