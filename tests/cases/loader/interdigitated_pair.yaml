# ----------------------------------------------------------------------
# interdigitated_pair.yaml: diffpair given the mirror-only interdigitated pattern
# ----------------------------------------------------------------------

cell: interdigitated_pair
about: diffpair given the mirror-only interdigitated pattern
primitive: diffpair
device: nfet_01v8
ports: [INP, INN, OUTN, OUTP, TAIL, VSS]
unit: {w: 2.0, l: 0.5, fingers: 2}
source: TAIL
groups:
  A: {units: 2, gate: INP, drain: OUTN}
  B: {units: 2, gate: INN, drain: OUTP}
pattern: interdigitated
dummies: 1
ring: ptap
rail: VSS
