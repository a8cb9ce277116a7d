# ----------------------------------------------------------------------
# sweep_comp_well.yaml: floating-well PMOS beside a VDD well and NMOS
# ----------------------------------------------------------------------

cell: sweep_comp_well
about: Floating-well PMOS pair between an NMOS pair and a VDD-well PMOS pair
primitive: composite
ports: [INP, INN, GATE, PASS, DP, QP, TAILN, TAILP, TOP, VDD, VSS]
instances:
  npair: {cell: sweep_w042, nets: {INP: INP, INN: INN, OUTN: GATE, OUTP: DP, TAIL: TAILN, VSS: VSS}}
  boost: {cell: sweep_well_boost, nets: {TOP: TOP, VDD: VDD, GATE: GATE, PASS: PASS}}
  ppair: {cell: sweep_w050, nets: {INP: INP, INN: INN, OUTN: PASS, OUTP: QP, TAIL: TAILP, VDD: VDD}}
rows:
  - [npair, boost, ppair]
