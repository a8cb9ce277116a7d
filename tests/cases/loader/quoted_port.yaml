# ----------------------------------------------------------------------
# quoted_port.yaml: port named ON, quoted
# ----------------------------------------------------------------------

cell: quoted_port
about: port named ON, quoted
primitive: diffpair
device: nfet_01v8
ports: [INP, INN, 'ON', OUTP, TAIL, VSS]
unit: {w: 2.0, l: 0.5, fingers: 2}
source: TAIL
groups:
  A: {units: 2, gate: INP, drain: 'ON'}
  B: {units: 2, gate: INN, drain: OUTP}
pattern: [ABBA]
dummies: 1
ring: ptap
rail: VSS
