# ----------------------------------------------------------------------
# cycle_first.yaml: a composite that its own sub-composite holds
# ----------------------------------------------------------------------

cell: cycle_first
about: A composite holding cycle_second, which holds this one
primitive: composite
ports: [INP, INN, DN, DP, TAIL, VSS]
instances:
  pair:   {cell: pair_n, nets: {INP: INP, INN: INN, OUTN: DN, OUTP: DP, TAIL: TAIL, VSS: VSS}}
  second: {cell: cycle_second, nets: {INP: INP, INN: INN, DN: DN, DP: DP, TAIL: TAIL, VSS: VSS}}
rows:
  - [pair, second]
