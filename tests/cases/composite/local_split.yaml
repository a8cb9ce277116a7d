# ----------------------------------------------------------------------
# local_split.yaml: a local net in two channels
# ----------------------------------------------------------------------

cell: local_split
about: Amplifier in three rows with its substrate rail kept local
primitive: composite
ports: [INP, INN, VBN, VBP, BUF, VDD, VSS]
instances:
  load:   {cell: sweep_w131, nets: {VBP: MIR, IOUT: OUT, VDD: VDD}}
  buffer: {cell: sweep_chain_bare, nets: {IN: OUT, VBP: VBP, OUT: BUF, VDD: VDD, VSS: VSS}}
  pair:   {cell: sweep_w042, nets: {INP: INP, INN: INN, OUTN: MIR, OUTP: OUT, TAIL: TAIL, VSS: VSS}}
  tail:   {cell: sweep_l4, nets: {VBN: VBN, IOUT: TAIL, VSS: VSS}}
local: [VSS]
rows:
  - [load, buffer]
  - [pair]
  - [tail]
