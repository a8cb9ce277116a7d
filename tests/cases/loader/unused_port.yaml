# ----------------------------------------------------------------------
# unused_port.yaml: port that no group, gate or rail uses
# ----------------------------------------------------------------------

cell: unused_port
about: port that no group, gate or rail uses
primitive: diffpair
device: nfet_01v8
ports: [INP, INN, OUTN, OUTP, TAIL, ID, VSS]
unit: {w: 2.0, l: 0.5, fingers: 2}
source: TAIL
groups:
  A: {units: 2, gate: INP, drain: OUTN}
  B: {units: 2, gate: INN, drain: OUTP}
pattern: [ABBA]
dummies: 1
ring: ptap
rail: VSS
