# ----------------------------------------------------------------------
# local_text.yaml: local nets given as text
# ----------------------------------------------------------------------

cell: local_text
about: Complementary pairs with a text for local
primitive: composite
ports: [INP, INN, DN, DP, TAILN, TAILP, VDD, VSS]
instances:
  upper: {cell: pair_p, nets: {INP: INP, INN: INN, OUTN: DN, OUTP: DP, TAIL: TAILP, VDD: VDD}}
  lower: {cell: pair_n, nets: {INP: INP, INN: INN, OUTN: DN, OUTP: DP, TAIL: TAILN, VSS: VSS}}
local: DN
rows:
  - [upper]
  - [lower]
