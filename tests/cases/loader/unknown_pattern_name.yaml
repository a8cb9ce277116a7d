# ----------------------------------------------------------------------
# unknown_pattern_name.yaml: named pattern that the loader does not know
# ----------------------------------------------------------------------

cell: unknown_pattern_name
about: named pattern that the loader does not know
primitive: diffpair
device: nfet_01v8
ports: [INP, INN, OUTN, OUTP, TAIL, VSS]
unit: {w: 2.0, l: 0.5, fingers: 2}
source: TAIL
groups:
  A: {units: 2, gate: INP, drain: OUTN}
  B: {units: 2, gate: INN, drain: OUTP}
pattern: ABAB
dummies: 1
ring: ptap
rail: VSS
