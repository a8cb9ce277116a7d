# ----------------------------------------------------------------------
# wells_apart.yaml: n-well rings on different rails
# ----------------------------------------------------------------------

cell: wells_apart
about: PMOS pair on VDD beside boost devices in a well on BOOT
primitive: composite
ports: [INP, INN, DN, DP, TAIL, GATE, PASS, BOOT, VDD]
instances:
  pair: {cell: pair_p, nets: {INP: INP, INN: INN, OUTN: DN, OUTP: DP, TAIL: TAIL, VDD: VDD}}
  boost: {cell: sweep_well_boost, nets: {TOP: BOOT, VDD: VDD, GATE: GATE, PASS: PASS}}
rows:
  - [pair, boost]
