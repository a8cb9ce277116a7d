# ----------------------------------------------------------------------
# unhashable_key.yaml: a list as a key at the top level
# ----------------------------------------------------------------------

cell: unhashable_key
about: a list as a key at the top level
[x]: 1
primitive: diffpair
device: nfet_01v8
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
