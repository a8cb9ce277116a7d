# ----------------------------------------------------------------------
# apart_empty_group.yaml: an empty group of nets kept apart
# ----------------------------------------------------------------------

cell: apart_empty_group
about: Complementary pairs with an empty group
primitive: composite
ports: [INP, INN, DN, DP, TAILN, TAILP, VDD, VSS]
instances:
  upper: {cell: pair_p, nets: {INP: INP, INN: INN, OUTN: DN, OUTP: DP, TAIL: TAILP, VDD: VDD}}
  lower: {cell: pair_n, nets: {INP: INP, INN: INN, OUTN: DN, OUTP: DP, TAIL: TAILN, VSS: VSS}}
apart:
  - [[DN], []]
rows:
  - [upper]
  - [lower]
