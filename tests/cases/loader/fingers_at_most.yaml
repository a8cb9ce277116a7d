# ----------------------------------------------------------------------
# fingers_at_most.yaml: sixteen fingers, the maximum
# ----------------------------------------------------------------------

cell: fingers_at_most
about: sixteen fingers, the maximum
primitive: diffpair
device: nfet_01v8
ports: [INP, INN, OUTN, OUTP, TAIL, VSS]
unit: {w: 2.0, l: 0.5, fingers: 16}
source: TAIL
groups:
  A: {units: 2, gate: INP, drain: OUTN}
  B: {units: 2, gate: INN, drain: OUTP}
pattern: [ABBA]
dummies: 1
ring: ptap
rail: VSS
