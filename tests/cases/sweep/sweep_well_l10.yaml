# ----------------------------------------------------------------------
# sweep_well_l10.yaml: longest-channel PMOS pair, well on a drain
# ----------------------------------------------------------------------

cell: sweep_well_l10
about: PMOS pair of four fingers at the longest channel, well on the drain of A
primitive: diffpair
device: pfet_01v8
ports: [INP, INN, BOOT, OUTP, VDD]
unit: {w: 1.0, l: 10.0, fingers: 4}
source: VDD
groups:
  A: {units: 2, gate: INP, drain: BOOT}
  B: {units: 2, gate: INN, drain: OUTP}
pattern: ABBA
dummies: 1
ring: nwell
rail: BOOT
