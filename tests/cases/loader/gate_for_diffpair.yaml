# ----------------------------------------------------------------------
# gate_for_diffpair.yaml: diffpair with a common gate
# ----------------------------------------------------------------------

cell: gate_for_diffpair
about: diffpair with a common gate
primitive: diffpair
device: nfet_01v8
ports: [INP, INN, OUTN, OUTP, TAIL, VSS]
unit: {w: 2.0, l: 0.5, fingers: 2}
source: TAIL
gate: INP
groups:
  A: {units: 2, gate: INP, drain: OUTN}
  B: {units: 2, gate: INN, drain: OUTP}
pattern: [ABBA]
dummies: 1
ring: ptap
rail: VSS
