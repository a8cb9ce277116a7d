# ----------------------------------------------------------------------
# sweep_well_w042.yaml: narrowest PMOS pair, well on its common source
# ----------------------------------------------------------------------

cell: sweep_well_w042
about: narrowest PMOS pair, well on its common source, two end dummies
primitive: diffpair
device: pfet_01v8
ports: [INP, INN, OUTN, OUTP, BOOT]
unit: {w: 0.42, l: 0.15, fingers: 2}
source: BOOT
groups:
  A: {units: 2, gate: INP, drain: OUTN}
  B: {units: 2, gate: INN, drain: OUTP}
pattern: ABBA
dummies: 2
ring: nwell
rail: BOOT
