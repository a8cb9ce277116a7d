# ----------------------------------------------------------------------
# many_pins.yaml: one sub-cell port past the most
# ----------------------------------------------------------------------

cell: many_pins
about: Twenty-one pairs and a load, one sub-cell port too many
primitive: composite
ports: [INP, INN, DN, DP, TAIL, VDD, VSS]
instances:
  n1: {cell: pair_n, nets: {INP: INP, INN: INN, OUTN: DN, OUTP: DP, TAIL: TAIL, VSS: VSS}}
  n2: {cell: pair_n, nets: {INP: INP, INN: INN, OUTN: DN, OUTP: DP, TAIL: TAIL, VSS: VSS}}
  n3: {cell: pair_n, nets: {INP: INP, INN: INN, OUTN: DN, OUTP: DP, TAIL: TAIL, VSS: VSS}}
  n4: {cell: pair_n, nets: {INP: INP, INN: INN, OUTN: DN, OUTP: DP, TAIL: TAIL, VSS: VSS}}
  n5: {cell: pair_n, nets: {INP: INP, INN: INN, OUTN: DN, OUTP: DP, TAIL: TAIL, VSS: VSS}}
  n6: {cell: pair_n, nets: {INP: INP, INN: INN, OUTN: DN, OUTP: DP, TAIL: TAIL, VSS: VSS}}
  n7: {cell: pair_n, nets: {INP: INP, INN: INN, OUTN: DN, OUTP: DP, TAIL: TAIL, VSS: VSS}}
  n8: {cell: pair_n, nets: {INP: INP, INN: INN, OUTN: DN, OUTP: DP, TAIL: TAIL, VSS: VSS}}
  n9: {cell: pair_n, nets: {INP: INP, INN: INN, OUTN: DN, OUTP: DP, TAIL: TAIL, VSS: VSS}}
  n10: {cell: pair_n, nets: {INP: INP, INN: INN, OUTN: DN, OUTP: DP, TAIL: TAIL, VSS: VSS}}
  n11: {cell: pair_n, nets: {INP: INP, INN: INN, OUTN: DN, OUTP: DP, TAIL: TAIL, VSS: VSS}}
  n12: {cell: pair_n, nets: {INP: INP, INN: INN, OUTN: DN, OUTP: DP, TAIL: TAIL, VSS: VSS}}
  n13: {cell: pair_n, nets: {INP: INP, INN: INN, OUTN: DN, OUTP: DP, TAIL: TAIL, VSS: VSS}}
  n14: {cell: pair_n, nets: {INP: INP, INN: INN, OUTN: DN, OUTP: DP, TAIL: TAIL, VSS: VSS}}
  n15: {cell: pair_n, nets: {INP: INP, INN: INN, OUTN: DN, OUTP: DP, TAIL: TAIL, VSS: VSS}}
  n16: {cell: pair_n, nets: {INP: INP, INN: INN, OUTN: DN, OUTP: DP, TAIL: TAIL, VSS: VSS}}
  n17: {cell: pair_n, nets: {INP: INP, INN: INN, OUTN: DN, OUTP: DP, TAIL: TAIL, VSS: VSS}}
  n18: {cell: pair_n, nets: {INP: INP, INN: INN, OUTN: DN, OUTP: DP, TAIL: TAIL, VSS: VSS}}
  n19: {cell: pair_n, nets: {INP: INP, INN: INN, OUTN: DN, OUTP: DP, TAIL: TAIL, VSS: VSS}}
  n20: {cell: pair_n, nets: {INP: INP, INN: INN, OUTN: DN, OUTP: DP, TAIL: TAIL, VSS: VSS}}
  n21: {cell: pair_n, nets: {INP: INP, INN: INN, OUTN: DN, OUTP: DP, TAIL: TAIL, VSS: VSS}}
  load: {cell: in_load, nets: {D1: DN, O1: DP, VDD: VDD}}
rows:
  - [n1, n2, n3, n4, n5, n6, n7, n8]
  - [n9, n10, n11, n12, n13, n14, n15, n16]
  - [n17, n18, n19, n20, n21, load]
