# ----------------------------------------------------------------------
# apart_one_group.yaml: a pair of one group of nets kept apart
# ----------------------------------------------------------------------

cell: apart_one_group
about: Complementary pairs with one group of nets
primitive: composite
ports: [INP, INN, DN, DP, TAILN, TAILP, VDD, VSS]
instances:
  upper: {cell: pair_p, nets: {INP: INP, INN: INN, OUTN: DN, OUTP: DP, TAIL: TAILP, VDD: VDD}}
  lower: {cell: pair_n, nets: {INP: INP, INN: INN, OUTN: DN, OUTP: DP, TAIL: TAILN, VSS: VSS}}
apart:
  - [[DN, DP]]
rows:
  - [upper]
  - [lower]
