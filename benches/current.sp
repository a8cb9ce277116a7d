current: supply current of the four comparators over a period
* ----------------------------------------------------------------------
* current.sp: supply current of the four comparators over a period
* ----------------------------------------------------------------------

.param vdd = 1.8

* One period of the loop at 2 us: the reset pulse as PHI1, PHI2 until
* 81 ns after it, the ramp at the loop's slope (1.1 V in 1.81 us), then
* the next reset. VIN sits in the middle of the input range.
.param top = 1.1
.param slope = {top/1.81u}
.param pulse = 40n
.param hold = 121n
.param first = 200n
.param period = 2u
.param second = {first + period}

* The ramp ends 15 mV past V_SAW_R, so that the reset comparator
* decides. Left undecided, it drew 0.6 uA more than in the loop.
.param past = 0.015

* Each comparator draws from VDD through an ammeter of its own, and
* bias_mirror's outputs to them pass through ammeters, so both parts of
* each one's current are counted. Separate supply sources in place of
* these ammeters stalled the simulator's convergence.
vdd VDD 0 {vdd}
vdl VDD VDD_L 0
vdh VDD VDD_H 0
vdr VDD VDD_R 0
vdi VDD VDD_I 0
vss VSS 0 0
vref VREF VSS 1.2
iref VBP VSS 5u
xbias VBP ICB ITR ITL ITH ITI ITO VDD bias_mirror
vcascode_bias ICB VSS 0
vspare ITO VSS 0
vmtr ITR ITR_C 0
vmtl ITL ITL_C 0
vmth ITH ITH_C 0
vmti ITI ITI_C 0

* The ladder hangs from an ideal VREF, outside the comparators' current,
* through ladder_switch with PD at VSS.
xladder VDD LT VAZ VR VH VL RB VSS threshold_ladder
xswitch VSS LT VREF ladder_switch
vin VIN VSS 0.6

vphi1 PHI1 VSS pwl(0 {vdd} {pulse} {vdd} {pulse+0.1n} 0
+ {first} 0 {first+0.1n} {vdd} {first+pulse} {vdd} {first+pulse+0.1n} 0
+ {second} 0 {second+0.1n} {vdd} {second+pulse} {vdd} {second+pulse+0.1n} 0)
vphi2 PHI2 VSS pwl(0 {vdd} {hold} {vdd} {hold+0.1n} 0
+ {first} 0 {first+0.1n} {vdd} {first+hold} {vdd} {first+hold+0.1n} 0
+ {second} 0 {second+0.1n} {vdd} {second+hold} {vdd} {second+hold+0.1n} 0)
vramp SAW VSS pwl(0 0 {hold} 0 {first-5n} {top+past} {first} {top+past} {first+5n} 0
+ {first+pulse} 0 {first+pulse+(top+past)/slope} {top+past} {second} {top+past} {second+5n} 0)

xlow   SAW VL ITL_C VBP WIN_L VDD_L VSS comparator_p
xhigh  SAW VH ITH_C VBP WIN_H VDD_H VSS comparator_n
xreset SAW VR ITR_C VBP RST VDD_R VSS comparator_n
xin    VIN SAW VAZ PHI1 PHI2 ITI_C CMP VDD_I VSS input_comparator
cwl WIN_L VSS 25f
cwh WIN_H VSS 25f
crs RST VSS 25f
ccm CMP VSS 25f

.tran 1n 2.25u 0 10n
.option klu

.control
set num_threads=1
run
meas tran supply_low avg i(vdl) from=200n to=2.2u
meas tran supply_high avg i(vdh) from=200n to=2.2u
meas tran supply_reset avg i(vdr) from=200n to=2.2u
meas tran supply_input avg i(vdi) from=200n to=2.2u
meas tran bias_low avg i(vmtl) from=200n to=2.2u
meas tran bias_high avg i(vmth) from=200n to=2.2u
meas tran bias_reset avg i(vmtr) from=200n to=2.2u
meas tran bias_input avg i(vmti) from=200n to=2.2u
let window_low_ua = (supply_low + bias_low)*1e6
let window_high_ua = (supply_high + bias_high)*1e6
let reset_ua = (supply_reset + bias_reset)*1e6
let input_ua = (supply_input + bias_input)*1e6
let current_ua = window_low_ua + window_high_ua + reset_ua + input_ua
print current_ua window_low_ua window_high_ua reset_ua input_ua
.endc

.end
