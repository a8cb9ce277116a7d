# ----------------------------------------------------------------------
# apart_text.yaml: nets kept apart given as text
# ----------------------------------------------------------------------

cell: apart_text
about: Complementary pairs with a text for apart
primitive: composite
ports: [INP, INN, DN, DP, TAILN, TAILP, VDD, VSS]
instances:
  upper: {cell: pair_p, nets: {INP: INP, INN: INN, OUTN: DN, OUTP: DP, TAIL: TAILP, VDD: VDD}}
  lower: {cell: pair_n, nets: {INP: INP, INN: INN, OUTN: DN, OUTP: DP, TAIL: TAILN, VSS: VSS}}
apart: DN
rows:
  - [upper]
  - [lower]
