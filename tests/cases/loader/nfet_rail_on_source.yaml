# ----------------------------------------------------------------------
# nfet_rail_on_source.yaml: NMOS pair whose rail is its common source, not VSS
# ----------------------------------------------------------------------

cell: nfet_rail_on_source
about: NMOS pair whose rail is its common source, not VSS
primitive: diffpair
device: nfet_01v8
ports: [INP, INN, OUTN, OUTP, TAIL]
unit: {w: 2.0, l: 0.5, fingers: 2}
source: TAIL
groups:
  A: {units: 2, gate: INP, drain: OUTN}
  B: {units: 2, gate: INN, drain: OUTP}
pattern: ABBA
dummies: 1
ring: ptap
rail: TAIL
