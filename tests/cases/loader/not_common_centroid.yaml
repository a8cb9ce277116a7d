# ----------------------------------------------------------------------
# not_common_centroid.yaml: pair placed side by side
# ----------------------------------------------------------------------

cell: not_common_centroid
about: pair placed side by side
primitive: diffpair
device: nfet_01v8
ports: [INP, INN, OUTN, OUTP, TAIL, VSS]
unit: {w: 2.0, l: 0.5, fingers: 2}
source: TAIL
groups:
  A: {units: 2, gate: INP, drain: OUTN}
  B: {units: 2, gate: INN, drain: OUTP}
pattern: [AABB]
dummies: 1
ring: ptap
rail: VSS
