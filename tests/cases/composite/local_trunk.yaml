# ----------------------------------------------------------------------
# local_trunk.yaml: a local port that needs a trunk
# ----------------------------------------------------------------------

cell: local_trunk
about: Complementary pairs with a tail kept local
primitive: composite
ports: [INP, INN, DN, DP, TAILN, TAILP, VDD, VSS]
instances:
  upper: {cell: pair_p, nets: {INP: INP, INN: INN, OUTN: DN, OUTP: DP, TAIL: TAILP, VDD: VDD}}
  lower: {cell: pair_n, nets: {INP: INP, INN: INN, OUTN: DN, OUTP: DP, TAIL: TAILN, VSS: VSS}}
local: [TAILN]
rows:
  - [upper]
  - [lower]
