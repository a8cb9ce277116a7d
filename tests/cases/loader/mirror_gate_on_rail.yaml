# ----------------------------------------------------------------------
# mirror_gate_on_rail.yaml: PMOS mirror gated by its own rail
# ----------------------------------------------------------------------

cell: mirror_gate_on_rail
about: PMOS mirror gated by its own rail
primitive: mirror
device: pfet_01v8
ports: [IOUT, IREF, VDD]
unit: {w: 1.5, l: 1.0, fingers: 2}
source: VDD
gate: VDD
groups:
  R: {units: 2, drain: IREF}
  A: {units: 2, drain: IOUT}
pattern: ABBA
dummies: 1
ring: nwell
rail: VDD
