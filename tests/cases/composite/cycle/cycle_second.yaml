# ----------------------------------------------------------------------
# cycle_second.yaml: the other half of a cycle of composites
# ----------------------------------------------------------------------

cell: cycle_second
about: A composite holding cycle_first, which holds this one
primitive: composite
ports: [INP, INN, DN, DP, TAIL, VSS]
instances:
  pair:  {cell: pair_n, nets: {INP: INP, INN: INN, OUTN: DN, OUTP: DP, TAIL: TAIL, VSS: VSS}}
  first: {cell: cycle_first, nets: {INP: INP, INN: INN, DN: DN, DP: DP, TAIL: TAIL, VSS: VSS}}
rows:
  - [pair, first]
