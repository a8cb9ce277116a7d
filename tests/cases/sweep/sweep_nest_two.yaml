# ----------------------------------------------------------------------
# sweep_nest_two.yaml: two composites side by side
# ----------------------------------------------------------------------

cell: sweep_nest_two
about: Five-transistor amplifier driving a starved inverter chain
primitive: composite
ports: [INP, INN, TAIL, OUT, VBP, IB, VDD, VSS]
instances:
  amplifier: {cell: sweep_comp_two_rows, nets: {INP: INP, INN: INN, OUT: MID, TAIL: TAIL, VDD: VDD, VSS: VSS}}
  chain:     {cell: sweep_comp_chain, nets: {IN: MID, OUT: OUT, VBP: VBP, IB: IB, VDD: VDD, VSS: VSS}}
rows:
  - [amplifier, chain]
