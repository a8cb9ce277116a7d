loop_current: saw_loop supply current, running and in power-down
* ----------------------------------------------------------------------
* loop_current.sp: saw_loop supply current, running and in power-down
* ----------------------------------------------------------------------

.param vdd = 1.8

* The other comparators' bias currents leave through their own
* sources, so they are taken out of the loop's current. PD rises at
* 4.5 us, after two whole periods, and the last half microsecond is the
* power-down current. The ladder's current from VREF counts with VDD's,
* because the controller's reference spends it from the same supply.
vdd VDD 0 {vdd}
vss VSS 0 0
vref VREF VSS 1.2
vpd PD VSS pwl(0 0 4.5u 0 4.51u {vdd})
vtl ITL VSS 0.6
vth ITH VSS 0.6
vti ITI VSS 0.6
xloop VDD VSS VREF PD SAW_RE VSAW VL VH VR VAZ VBP ITL ITH ITI saw_loop

.ic v(VSAW)=1.03
.tran 2n 6u

.control
set num_threads=1
run
meas tran first when v(SAW_RE)={vdd/2} rise=1
meas tran third when v(SAW_RE)={vdd/2} rise=3
meas tran supply avg i(vdd) from=first to=third
meas tran ladder avg i(vref) from=first to=third
meas tran outputs avg i(vtl) from=first to=third
meas tran outputs_h avg i(vth) from=first to=third
meas tran outputs_i avg i(vti) from=first to=third
meas tran parked avg i(vdd) from=5.5u to=6u
meas tran parked_ladder avg i(vref) from=5.5u to=6u
let active_ua = (-supply - ladder - outputs - outputs_h - outputs_i)*1e6
let powerdown_na = (-parked - parked_ladder)*1e9
print active_ua powerdown_na
.endc

.end
