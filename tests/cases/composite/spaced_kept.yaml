# ----------------------------------------------------------------------
# spaced_kept.yaml: drains on no neighbouring tracks
# ----------------------------------------------------------------------

cell: spaced_kept
about: Complementary pairs with their drains on no neighbouring tracks
primitive: composite
ports: [INP, INN, DN, DP, TAILN, TAILP, VDD, VSS]
instances:
  upper: {cell: pair_p, nets: {INP: INP, INN: INN, OUTN: DN, OUTP: DP, TAIL: TAILP, VDD: VDD}}
  lower: {cell: pair_n, nets: {INP: INP, INN: INN, OUTN: DN, OUTP: DP, TAIL: TAILN, VSS: VSS}}
spaced:
  - [[DN], [DP]]
rows:
  - [upper]
  - [lower]
