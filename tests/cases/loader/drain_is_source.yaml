# ----------------------------------------------------------------------
# drain_is_source.yaml: group whose drain is the source
# ----------------------------------------------------------------------

cell: drain_is_source
about: group whose drain is the source
primitive: diffpair
device: nfet_01v8
ports: [INP, INN, OUTP, TAIL, VSS]
unit: {w: 2.0, l: 0.5, fingers: 2}
source: TAIL
groups:
  A: {units: 2, gate: INP, drain: TAIL}
  B: {units: 2, gate: INN, drain: OUTP}
pattern: [ABBA]
dummies: 1
ring: ptap
rail: VSS
