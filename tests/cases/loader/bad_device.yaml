# ----------------------------------------------------------------------
# bad_device.yaml: device outside the four known ones
# ----------------------------------------------------------------------

cell: bad_device
about: device outside the four known ones
primitive: diffpair
device: nfet_05v0
ports: [INP, INN, OUTN, OUTP, TAIL, VSS]
unit: {w: 2.0, l: 0.5, fingers: 2}
source: TAIL
groups:
  A: {units: 2, gate: INP, drain: OUTN}
  B: {units: 2, gate: INN, drain: OUTP}
pattern: [ABBA]
dummies: 1
ring: ptap
rail: VSS
