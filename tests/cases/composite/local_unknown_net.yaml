# ----------------------------------------------------------------------
# local_unknown_net.yaml: an unknown net kept local
# ----------------------------------------------------------------------

cell: local_unknown_net
about: Complementary pairs keeping an unknown net local
primitive: composite
ports: [INP, INN, DN, DP, TAILN, TAILP, VDD, VSS]
instances:
  upper: {cell: pair_p, nets: {INP: INP, INN: INN, OUTN: DN, OUTP: DP, TAIL: TAILP, VDD: VDD}}
  lower: {cell: pair_n, nets: {INP: INP, INN: INN, OUTN: DN, OUTP: DP, TAIL: TAILN, VSS: VSS}}
local: [DN, OUT]
rows:
  - [upper]
  - [lower]
