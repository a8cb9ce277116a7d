# ----------------------------------------------------------------------
# unknown_net.yaml: drain net missing from the ports
# ----------------------------------------------------------------------

cell: unknown_net
about: drain net missing from the ports
primitive: diffpair
device: nfet_01v8
ports: [INP, INN, OUTN, OUTP, TAIL, VSS]
unit: {w: 2.0, l: 0.5, fingers: 2}
source: TAIL
groups:
  A: {units: 2, gate: INP, drain: OUTX}
  B: {units: 2, gate: INN, drain: OUTP}
pattern: [ABBA]
dummies: 1
ring: ptap
rail: VSS
