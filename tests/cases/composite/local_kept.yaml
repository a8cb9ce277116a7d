# ----------------------------------------------------------------------
# local_kept.yaml: an inner net kept in one channel
# ----------------------------------------------------------------------

cell: local_kept
about: Five-transistor amplifier with its mirror node kept local
primitive: composite
ports: [INP, INN, OUT, TAIL, VDD, VSS]
instances:
  load: {cell: sweep_w131, nets: {VBP: MIR, IOUT: OUT, VDD: VDD}}
  pair: {cell: sweep_w042, nets: {INP: INP, INN: INN, OUTN: MIR, OUTP: OUT, TAIL: TAIL, VSS: VSS}}
local: [MIR]
rows:
  - [load]
  - [pair]
