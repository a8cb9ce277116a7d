# ----------------------------------------------------------------------
# sweep_comp_pins128.yaml: twenty-one pairs, the most sub-cell ports
# ----------------------------------------------------------------------

# Every drain is a port of its own, so each pin takes a track, and the
# PMOS tail carries the longest net name.

cell: sweep_comp_pins128
about: Twenty-one input pairs and a capacitor in three rows, 128 sub-cell ports
primitive: composite
ports: [INP, INN, QN1, QN2, QN3, QN4, QN5, QN6, QN7, QN8, QP1, QP2, QP3, QP4, QP5, QP6, QP7, QP8, DN1, DN2, DN3, DN4, DN5, DN6, DN7, DN8, DN9, DN10, DN11, DN12, DN13, DP1, DP2, DP3, DP4, DP5, DP6, DP7, DP8, DP9, DP10, DP11, DP12, DP13, TAIL_OF_THE_EIGHT_PMOS_INPUTS_32, TAILN, HOLD, VDD, VSS]
instances:
  p1: {cell: sweep_w050, nets: {INP: INP, INN: INN, OUTN: QN1, OUTP: QP1, TAIL: TAIL_OF_THE_EIGHT_PMOS_INPUTS_32, VDD: VDD}}
  p2: {cell: sweep_w050, nets: {INP: INP, INN: INN, OUTN: QN2, OUTP: QP2, TAIL: TAIL_OF_THE_EIGHT_PMOS_INPUTS_32, VDD: VDD}}
  p3: {cell: sweep_w050, nets: {INP: INP, INN: INN, OUTN: QN3, OUTP: QP3, TAIL: TAIL_OF_THE_EIGHT_PMOS_INPUTS_32, VDD: VDD}}
  p4: {cell: sweep_w050, nets: {INP: INP, INN: INN, OUTN: QN4, OUTP: QP4, TAIL: TAIL_OF_THE_EIGHT_PMOS_INPUTS_32, VDD: VDD}}
  p5: {cell: sweep_w050, nets: {INP: INP, INN: INN, OUTN: QN5, OUTP: QP5, TAIL: TAIL_OF_THE_EIGHT_PMOS_INPUTS_32, VDD: VDD}}
  p6: {cell: sweep_w050, nets: {INP: INP, INN: INN, OUTN: QN6, OUTP: QP6, TAIL: TAIL_OF_THE_EIGHT_PMOS_INPUTS_32, VDD: VDD}}
  p7: {cell: sweep_w050, nets: {INP: INP, INN: INN, OUTN: QN7, OUTP: QP7, TAIL: TAIL_OF_THE_EIGHT_PMOS_INPUTS_32, VDD: VDD}}
  p8: {cell: sweep_w050, nets: {INP: INP, INN: INN, OUTN: QN8, OUTP: QP8, TAIL: TAIL_OF_THE_EIGHT_PMOS_INPUTS_32, VDD: VDD}}
  n1: {cell: sweep_w042, nets: {INP: INP, INN: INN, OUTN: DN1, OUTP: DP1, TAIL: TAILN, VSS: VSS}}
  n2: {cell: sweep_w042, nets: {INP: INP, INN: INN, OUTN: DN2, OUTP: DP2, TAIL: TAILN, VSS: VSS}}
  n3: {cell: sweep_w042, nets: {INP: INP, INN: INN, OUTN: DN3, OUTP: DP3, TAIL: TAILN, VSS: VSS}}
  n4: {cell: sweep_w042, nets: {INP: INP, INN: INN, OUTN: DN4, OUTP: DP4, TAIL: TAILN, VSS: VSS}}
  n5: {cell: sweep_w042, nets: {INP: INP, INN: INN, OUTN: DN5, OUTP: DP5, TAIL: TAILN, VSS: VSS}}
  n6: {cell: sweep_w042, nets: {INP: INP, INN: INN, OUTN: DN6, OUTP: DP6, TAIL: TAILN, VSS: VSS}}
  n7: {cell: sweep_w042, nets: {INP: INP, INN: INN, OUTN: DN7, OUTP: DP7, TAIL: TAILN, VSS: VSS}}
  n8: {cell: sweep_w042, nets: {INP: INP, INN: INN, OUTN: DN8, OUTP: DP8, TAIL: TAILN, VSS: VSS}}
  n9: {cell: sweep_w042, nets: {INP: INP, INN: INN, OUTN: DN9, OUTP: DP9, TAIL: TAILN, VSS: VSS}}
  n10: {cell: sweep_w042, nets: {INP: INP, INN: INN, OUTN: DN10, OUTP: DP10, TAIL: TAILN, VSS: VSS}}
  n11: {cell: sweep_w042, nets: {INP: INP, INN: INN, OUTN: DN11, OUTP: DP11, TAIL: TAILN, VSS: VSS}}
  n12: {cell: sweep_w042, nets: {INP: INP, INN: INN, OUTN: DN12, OUTP: DP12, TAIL: TAILN, VSS: VSS}}
  n13: {cell: sweep_w042, nets: {INP: INP, INN: INN, OUTN: DN13, OUTP: DP13, TAIL: TAILN, VSS: VSS}}
  hold: {cell: sweep_cap_w2, nets: {TOP: HOLD, VSS: VSS}}
rows:
  - [p1, p2, p3, p4, p5, p6, p7, p8]
  - [n1, n2, n3, n4, n5, n6, n7, n8]
  - [n9, n10, n11, n12, n13, hold]
