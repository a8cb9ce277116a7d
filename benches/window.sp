window: trip offsets and currents of the window and reset comparators
* ----------------------------------------------------------------------
* window.sp: threshold comparators tripped by a slow ramp
* ----------------------------------------------------------------------

.param vdd = 1.8

* Supplies, one for each comparator so that its current can be read
vdd VDD 0 {vdd}
vss VSS 0 0
vddl VDDL 0 {vdd}
vddh VDDH 0 {vdd}
vddr VDDR 0 {vdd}

* Bias, the 5 uA reference drawn out of the diode group R
iref VBP VSS 5u
xbias VBP ISAW ITR ITL ITH ITI ITO VDD bias_mirror
vsaw ISAW VSS 0
viti ITI VSS 0
vito ITO VSS 0
vitl ITL TAILL 0
vith ITH IREFH 0
vitr ITR IREFR 0

* Thresholds from the ladder, its power-down switch on
xladder VDD VSS VR VH VL RB VSS threshold_ladder

* Each input rises from 0 V at the ramp's slope, 0.34 VDD a us, to
* 20 mV below its nominal threshold, then at 8 mV/us through it, so a
* delay of 30 ns adds 0.24 mV.
.param slope = {0.34*vdd/1u}
.param tl = {(vdd*4/36-0.02)/slope}
.param th = {(vdd*20/36-0.02)/slope}
.param tr = {(vdd*22/36-0.02)/slope}
vpl PL VSS pwl(0 0 {tl} {vdd*4/36-0.02} {tl+5u} {vdd*4/36+0.02})
vph PH VSS pwl(0 0 {th} {vdd*20/36-0.02} {th+5u} {vdd*20/36+0.02})
vpr PR VSS pwl(0 0 {tr} {vdd*22/36-0.02} {tr+5u} {vdd*22/36+0.02})

xlow  PL VL TAILL VBP WIN_L VDDL VSS comparator_p
xhigh PH VH IREFH VBP WIN_H VDDH VSS comparator_n
xrst  PR VR IREFR VBP RST VDDR VSS comparator_n

* Each comparator's supply current with the current that bias_mirror
* gives it, as a voltage of 1 V a A
bcl CURL VSS v=-i(vddl)+i(vitl)
bch CURH VSS v=-i(vddh)+i(vith)
bcr CURR VSS v=-i(vddr)+i(vitr)

* Outputs loaded as in the block
cwl WIN_L VSS 25f
cwh WIN_H VSS 25f
xdelay RST VBP SAW_RE SAW VDD VSS reset_delay
vsw SAW VSS 0

.tran 5n 7u

.control
set num_threads=1
run

meas tran trip_low when v(WIN_L)={vdd/2} rise=1
meas tran trip_high when v(WIN_H)={vdd/2} rise=1
meas tran trip_reset when v(RST)={vdd/2} rise=1
meas tran pl_trip find v(PL) at=trip_low
meas tran vl_trip find v(VL) at=trip_low
meas tran ph_trip find v(PH) at=trip_high
meas tran vh_trip find v(VH) at=trip_high
meas tran pr_trip find v(PR) at=trip_reset
meas tran vr_trip find v(VR) at=trip_reset
let window_low_mv = (pl_trip - vl_trip)*1e3
let window_high_mv = (ph_trip - vh_trip)*1e3
let reset_mv = (pr_trip - vr_trip)*1e3
print window_low_mv window_high_mv reset_mv

* Currents 12 to 15 mV below the threshold and once tripped. The
* control section sees no parameter, so the times come from VDD.
let supply = v(VDD)[0]
let rate = 0.34*supply*1e6
let tlow1 = (supply*4/36-0.02)/rate+1e-6
let thigh1 = (supply*20/36-0.02)/rate+1e-6
let treset1 = (supply*22/36-0.02)/rate+1e-6
let tlow2 = tlow1+0.5e-6
let thigh2 = thigh1+0.5e-6
let treset2 = treset1+0.5e-6
meas tran low_idle avg v(CURL) from=$&tlow1 to=$&tlow2
meas tran high_idle avg v(CURH) from=$&thigh1 to=$&thigh2
meas tran reset_idle avg v(CURR) from=$&treset1 to=$&treset2
meas tran low_on avg v(CURL) from=6.5u to=7u
meas tran high_on avg v(CURH) from=6.5u to=7u
meas tran reset_on avg v(CURR) from=6.5u to=7u
let window_low_ua = low_idle*1e6
let window_high_ua = high_idle*1e6
let reset_ua = reset_idle*1e6
let window_low_on_ua = low_on*1e6
let window_high_on_ua = high_on*1e6
let reset_on_ua = reset_on*1e6
print window_low_ua window_high_ua reset_ua
print window_low_on_ua window_high_on_ua reset_on_ua
.endc

.end
