# ----------------------------------------------------------------------
# boolean_port.yaml: port named ON, which YAML reads as a boolean
# ----------------------------------------------------------------------

cell: boolean_port
about: port named ON, which YAML reads as a boolean
primitive: diffpair
device: nfet_01v8
ports: [INP, INN, ON, OUTP, TAIL, VSS]
unit: {w: 2.0, l: 0.5, fingers: 2}
source: TAIL
groups:
  A: {units: 2, gate: INP, drain: ON}
  B: {units: 2, gate: INN, drain: OUTP}
pattern: [ABBA]
dummies: 1
ring: ptap
rail: VSS
