# ----------------------------------------------------------------------
# apart_shared.yaml: nets kept apart that share a channel
# ----------------------------------------------------------------------

cell: apart_shared
about: Complementary pairs with both drains kept apart
primitive: composite
ports: [INP, INN, DN, DP, TAILN, TAILP, VDD, VSS]
instances:
  upper: {cell: pair_p, nets: {INP: INP, INN: INN, OUTN: DN, OUTP: DP, TAIL: TAILP, VDD: VDD}}
  lower: {cell: pair_n, nets: {INP: INP, INN: INN, OUTN: DN, OUTP: DP, TAIL: TAILN, VSS: VSS}}
apart:
  - [[DN], [DP]]
rows:
  - [upper]
  - [lower]
