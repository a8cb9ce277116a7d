# ----------------------------------------------------------------------
# sweep_a_nest.yaml: a composite named ahead of the one it holds
# ----------------------------------------------------------------------

# The name sorts before sweep_comp_row, so the loader must link and the
# tiler draw the sub-composite first.
cell: sweep_a_nest
about: Complementary pairs under the PMOS mirror that loads the NMOS pair
primitive: composite
ports: [INP, INN, OUT, QN, QP, TAILN, TAILP, VDD, VSS]
instances:
  pairs:  {cell: sweep_comp_row, nets: {INP: INP, INN: INN, DN: MIR, DP: OUT, QN: QN, QP: QP,
                                        TAILN: TAILN, TAILP: TAILP, VDD: VDD, VSS: VSS}}
  mirror: {cell: sweep_w131, nets: {VBP: MIR, IOUT: OUT, VDD: VDD}}
rows:
  - [mirror]
  - [pairs]
