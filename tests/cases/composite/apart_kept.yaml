# ----------------------------------------------------------------------
# apart_kept.yaml: nets kept apart in different channels
# ----------------------------------------------------------------------

cell: apart_kept
about: Complementary pairs with their tails in different channels
primitive: composite
ports: [INP, INN, DN, DP, TAILN, TAILP, VDD, VSS]
instances:
  upper: {cell: pair_p, nets: {INP: INP, INN: INN, OUTN: DN, OUTP: DP, TAIL: TAILP, VDD: VDD}}
  lower: {cell: pair_n, nets: {INP: INP, INN: INN, OUTN: DN, OUTP: DP, TAIL: TAILN, VSS: VSS}}
apart:
  - [[TAILN], [TAILP]]
rows:
  - [upper]
  - [lower]
