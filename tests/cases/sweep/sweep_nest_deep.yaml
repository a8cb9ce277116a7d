# ----------------------------------------------------------------------
# sweep_nest_deep.yaml: composites three levels deep
# ----------------------------------------------------------------------

cell: sweep_nest_deep
about: Amplifier and chain over the NMOS pair that sinks their tail
primitive: composite
ports: [INP, INN, BIAS, OUT, VBP, IB, VDD, VSS]
instances:
  stage: {cell: sweep_nest_two, nets: {INP: INP, INN: INN, TAIL: SINK, OUT: OUT, VBP: VBP, IB: IB,
                                       VDD: VDD, VSS: VSS}}
  sink:  {cell: sweep_w042, nets: {INP: BIAS, INN: BIAS, OUTN: SINK, OUTP: SINK, TAIL: VSS, VSS: VSS}}
rows:
  - [stage]
  - [sink]
