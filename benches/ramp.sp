ramp: one whole ramp of saw_loop after its first reset
* ----------------------------------------------------------------------
* ramp.sp: one whole ramp of saw_loop after its first reset
* ----------------------------------------------------------------------

.param vdd = 1.8

* The ramp starts 70 mV under VR, so the first reset comes within
* about 0.1 us and the next whole ramp ends before 2.5 us at the
* slowest corner. The bias outputs of the other comparators end in
* sources at their tails' diode level.
vdd VDD 0 {vdd}
vss VSS 0 0
vref VREF VSS 1.2
vpd PD VSS 0
vtl ITL VSS 0.6
vth ITH VSS 0.6
vti ITI VSS 0.6
xloop VDD VSS VREF PD SAW_RE VSAW VL VH VR VAZ VBP ITL ITH ITI saw_loop

.ic v(VSAW)=1.03
.tran 1n 3u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
meas tran bottom_v min v(VSAW) from=0.05u to=3u
print bottom_v
wrdata ramp.txt v(vsaw) v(vl) v(vh) v(saw_re)
.endc

.end
