# ----------------------------------------------------------------------
# spaced_text.yaml: spaced nets given as text
# ----------------------------------------------------------------------

cell: spaced_text
about: Complementary pairs with a text for spaced
primitive: composite
ports: [INP, INN, DN, DP, TAILN, TAILP, VDD, VSS]
instances:
  upper: {cell: pair_p, nets: {INP: INP, INN: INN, OUTN: DN, OUTP: DP, TAIL: TAILP, VDD: VDD}}
  lower: {cell: pair_n, nets: {INP: INP, INN: INN, OUTN: DN, OUTP: DP, TAIL: TAILN, VSS: VSS}}
spaced: DN
rows:
  - [upper]
  - [lower]
