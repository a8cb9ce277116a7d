# ----------------------------------------------------------------------
# sweep_w131.yaml: PMOS mirror at four contacts, interdigitated
# ----------------------------------------------------------------------

cell: sweep_w131
about: PMOS mirror at four contacts, interdigitated
primitive: mirror
device: pfet_01v8
ports: [VBP, IOUT, VDD]
unit: {w: 1.31, l: 0.5, fingers: 2}
source: VDD
gate: VBP
groups:
  R: {units: 2, drain: VBP}
  A: {units: 4, drain: IOUT}
pattern: interdigitated
dummies: 1
ring: nwell
rail: VDD
