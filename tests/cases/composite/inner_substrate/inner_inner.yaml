# ----------------------------------------------------------------------
# inner_inner.yaml: a composite whose p-tap rail is no port
# ----------------------------------------------------------------------

cell: inner_inner
about: Two NMOS pairs on an inner ground net
primitive: composite
ports: [INP, INN, DN, DP, TAIL]
instances:
  left:  {cell: pair_n, nets: {INP: INP, INN: INN, OUTN: DN, OUTP: DP, TAIL: TAIL, VSS: GND}}
  right: {cell: pair_n, nets: {INP: INP, INN: INN, OUTN: DN, OUTP: DP, TAIL: TAIL, VSS: GND}}
rows:
  - [left, right]
