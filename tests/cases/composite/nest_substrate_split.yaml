# ----------------------------------------------------------------------
# nest_substrate_split.yaml: a sub-composite's p-tap rail on another net
# ----------------------------------------------------------------------

cell: nest_substrate_split
about: An NMOS pair beside an amplifier whose substrate is another net
primitive: composite
ports: [INP, INN, DN, DP, TAILN, TAIL, OUT, VDD, VSS, VSSX]
instances:
  pair:  {cell: pair_n, nets: {INP: INP, INN: INN, OUTN: DN, OUTP: DP, TAIL: TAILN, VSS: VSS}}
  inner: {cell: sweep_comp_two_rows, nets: {INP: INP, INN: INN, OUT: OUT, TAIL: TAIL, VDD: VDD, VSS: VSSX}}
rows:
  - [pair, inner]
