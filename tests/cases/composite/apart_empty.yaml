# ----------------------------------------------------------------------
# apart_empty.yaml: an empty list of nets kept apart
# ----------------------------------------------------------------------

cell: apart_empty
about: Complementary pairs with no pair of groups kept apart
primitive: composite
ports: [INP, INN, DN, DP, TAILN, TAILP, VDD, VSS]
instances:
  upper: {cell: pair_p, nets: {INP: INP, INN: INN, OUTN: DN, OUTP: DP, TAIL: TAILP, VDD: VDD}}
  lower: {cell: pair_n, nets: {INP: INP, INN: INN, OUTN: DN, OUTP: DP, TAIL: TAILN, VSS: VSS}}
apart: []
rows:
  - [upper]
  - [lower]
