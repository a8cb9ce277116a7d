# ----------------------------------------------------------------------
# inner_outer.yaml: a composite holding inner_inner
# ----------------------------------------------------------------------

cell: inner_outer
about: An NMOS pair beside a composite that taps the substrate inside
primitive: composite
ports: [INP, INN, DN, DP, TAIL, VSS]
instances:
  pair:  {cell: pair_n, nets: {INP: INP, INN: INN, OUTN: DN, OUTP: DP, TAIL: TAIL, VSS: VSS}}
  inner: {cell: inner_inner, nets: {INP: INP, INN: INN, DN: DN, DP: DP, TAIL: TAIL}}
rows:
  - [pair, inner]
