# ----------------------------------------------------------------------
# apart_both.yaml: a net in both groups
# ----------------------------------------------------------------------

cell: apart_both
about: Complementary pairs with a net in both groups
primitive: composite
ports: [INP, INN, DN, DP, TAILN, TAILP, VDD, VSS]
instances:
  upper: {cell: pair_p, nets: {INP: INP, INN: INN, OUTN: DN, OUTP: DP, TAIL: TAILP, VDD: VDD}}
  lower: {cell: pair_n, nets: {INP: INP, INN: INN, OUTN: DN, OUTP: DP, TAIL: TAILN, VSS: VSS}}
apart:
  - [[DN, TAILN], [DP, TAILN]]
rows:
  - [upper]
  - [lower]
