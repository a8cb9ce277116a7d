# ----------------------------------------------------------------------
# sweep_nest_cap.yaml: a composite and a MIM array in one row
# ----------------------------------------------------------------------

cell: sweep_nest_cap
about: Five-transistor amplifier with a MIM load on its output
primitive: composite
ports: [INP, INN, OUT, TAIL, VDD, VSS]
instances:
  amplifier: {cell: sweep_comp_two_rows, nets: {INP: INP, INN: INN, OUT: OUT, TAIL: TAIL, VDD: VDD, VSS: VSS}}
  load:      {cell: sweep_cap_w2, nets: {TOP: OUT, VSS: VSS}}
rows:
  - [amplifier, load]
