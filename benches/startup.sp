startup: saw_loop from a VDD ramp to its first full period
* ----------------------------------------------------------------------
* startup.sp: saw_loop from a VDD ramp to its first full period
* ----------------------------------------------------------------------

.param vdd = 1.8
.param rise = 1u
.param saw0 = 0
.param rst0 = 0
.param stop = {rise + 5u}

* C_SAW and the reset comparator's outputs start at 0 V or charged to
* the final VDD, while VDD itself rises from 0 V. The controller's
* reference follows VDD up to its 1.2 V.
vdd VDD 0 pwl(0 0 {rise} {vdd})
vss VSS 0 0
bref VREF VSS v = min(v(VDD), 1.2)
vpd PD VSS 0
vtl ITL VSS 0.6
vth ITH VSS 0.6
vti ITI VSS 0.6
xloop VDD VSS VREF PD SAW_RE VSAW VL VH VR VAZ VBP ITL ITH ITI saw_loop

.ic v(VSAW)={saw0*vdd} v(xloop.rst)={rst0*vdd} v(xloop.xreset.o2)={rst0*vdd}
.tran 2n {stop} uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach rise 1u 10u
  foreach saw0 0 1
    foreach rst0 0 1
      alterparam rise = $rise
      alterparam saw0 = $saw0
      alterparam rst0 = $rst0
      reset
      run
      wrdata startup_{$rise}_{$saw0}_{$rst0}.txt v(vdd) v(saw_re)
      destroy all
    end
  end
end
.endc

.end
