offset: comparator trip points with the top cell's timing
* ----------------------------------------------------------------------
* offset.sp: comparator trip points with the top cell's timing
* ----------------------------------------------------------------------

.param vdd = 1.8

* Three conversions in a row, at the low end, the middle and the high
* end of the input range, so the three levels share the sample's
* mismatch. Each ramp rises at the loop's slope, 1.1 V to VR in
* 1.81 us, and creeps through 15 mV either side of each trip point at
* 40 mV/us, which keeps a 10 ns delay under 0.4 mV.
.param low = 0.2
.param middle = 0.6
.param high = 1.0
.param top = 1.1
.param slope = {top/1.81u}
.param near = 0.015
.param creep = {2*near/40e3}

* Each reset holds PHI1 for 39 ns, under the narrowest reset pulse, and
* PHI2 until 81 ns after PHI1, the shortest hold that the top cell gives.
.param pulse = 39n
.param hold = 120n
.param first = 400n
.param second = {first + pulse + (low - near)/slope + creep + 150n}
.param third = {second + pulse + (top - 3*near)/slope + 2*creep + 100n}
.param last = {third + pulse + (high - near)/slope + creep}

* Ramp of each conversion: arrival near the level, creep, then on
.param a1 = {first + pulse + (low - near)/slope}
.param a2 = {second + pulse + (middle - near)/slope}
.param b2 = {a2 + creep + (top - middle - 2*near)/slope}
.param a3 = {third + pulse + (high - near)/slope}

* Supplies and bias currents as bias_mirror gives them
vdd VDD 0 {vdd}
vss VSS 0 0
vref VREF VSS 1.2
itl VDD ITL 6u
ith VDD ITH 2u
itr VDD ITR 2u
iti VDD ITI 4u
ibias VBP VSS 5u
xbias VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=1

* The ladder hangs from an ideal VREF through ladder_switch, held on
* with PD at VSS as in saw_loop.
xladder VDD LT VAZ VR VH VL RB VSS threshold_ladder
xswitch VSS LT VREF ladder_switch

* A first auto-zero from the operating point and the end of a ramp at
* V_SAW_R, then three conversions. VIN moves to the next level while
* the ramp switch holds the coupling capacitor. Each ramp before the
* last ends 15 mV past VR, so that the reset comparator fires as it
* does in the loop. The ladder switch moves VR by under 1 mV.
vphi1 PHI1 VSS pwl(0 {vdd} {pulse} {vdd} {pulse+0.1n} 0
+ {first} 0 {first+0.1n} {vdd} {first+pulse} {vdd} {first+pulse+0.1n} 0
+ {second} 0 {second+0.1n} {vdd} {second+pulse} {vdd} {second+pulse+0.1n} 0
+ {third} 0 {third+0.1n} {vdd} {third+pulse} {vdd} {third+pulse+0.1n} 0)
vphi2 PHI2 VSS pwl(0 {vdd} {hold} {vdd} {hold+0.1n} 0
+ {first} 0 {first+0.1n} {vdd} {first+hold} {vdd} {first+hold+0.1n} 0
+ {second} 0 {second+0.1n} {vdd} {second+hold} {vdd} {second+hold+0.1n} 0
+ {third} 0 {third+0.1n} {vdd} {third+hold} {vdd} {third+hold+0.1n} 0)
vin VIN VSS pwl(0 {low} {second-100n} {low} {second-99n} {middle}
+ {third-100n} {middle} {third-99n} {high})
vramp SAW VSS pwl(0 0 {hold} 0 {hold+100n} {top+near} {first} {top+near} {first+5n} 0
+ {first+pulse} 0 {a1} {low-near} {a1+creep} {low+near} {second-50n} {top+near}
+ {second} {top+near} {second+5n} 0
+ {second+pulse} 0 {a2} {middle-near} {a2+creep} {middle+near} {b2} {top-near}
+ {b2+creep} {top+near} {third} {top+near} {third+5n} 0
+ {third+pulse} 0 {a3} {high-near} {a3+creep} {high+near})

* Comparators, their outputs loaded as the counter's and the phase
* logic's inputs with their wiring
xlow   SAW VL ITL VBP WIN_L VDD VSS comparator_p
xhigh  SAW VH ITH VBP WIN_H VDD VSS comparator_n
xreset SAW VR ITR VBP RST VDD VSS comparator_n
xin    VIN SAW VAZ PHI1 PHI2 ITI CMP VDD VSS input_comparator
cwl WIN_L VSS 25f
cwh WIN_H VSS 25f
crs RST VSS 25f
ccm CMP VSS 25f

.option klu

.control
set num_threads=1
let half = @vdd[dc]/2
let slope = 1.1/1.81e-6
let creep = 0.03/40e3
let first = 400e-9
let second = first + 39e-9 + (0.2 - 0.015)/slope + creep + 150e-9
let third = second + 39e-9 + (1.1 - 0.045)/slope + 2*creep + 100e-9
let last = third + 39e-9 + (1.0 - 0.015)/slope + creep
tran 1n $&last 0 10n

* Low end: the input comparator and WIN_L at VL, 0.2 V
meas tran held when v(PHI2)=$&half fall=2
meas tran t_input when v(CMP)=$&half rise=1 td=$&held
meas tran saw_input find v(SAW) at=$&t_input
meas tran vin_input find v(VIN) at=$&t_input
meas tran t_low when v(WIN_L)=$&half rise=1 td=$&held
meas tran saw_low find v(SAW) at=$&t_low
meas tran tap_low find v(VL) at=$&t_low
let offset_low_mv = (saw_input - vin_input)*1e3
let window_low_mv = (saw_low - tap_low)*1e3

* Middle, then the reset comparator at VR, 1.1 V
meas tran held when v(PHI2)=$&half fall=3
meas tran t_input when v(CMP)=$&half rise=1 td=$&held
meas tran saw_input find v(SAW) at=$&t_input
meas tran vin_input find v(VIN) at=$&t_input
meas tran t_reset when v(RST)=$&half rise=1 td=$&held
meas tran saw_reset find v(SAW) at=$&t_reset
meas tran tap_reset find v(VR) at=$&t_reset
let offset_mid_mv = (saw_input - vin_input)*1e3
let reset_mv = (saw_reset - tap_reset)*1e3

* High end: the input comparator and WIN_H at VH, 1.0 V
meas tran held when v(PHI2)=$&half fall=4
meas tran t_input when v(CMP)=$&half rise=1 td=$&held
meas tran saw_input find v(SAW) at=$&t_input
meas tran vin_input find v(VIN) at=$&t_input
meas tran t_high when v(WIN_H)=$&half rise=1 td=$&held
meas tran saw_high find v(SAW) at=$&t_high
meas tran tap_high find v(VH) at=$&t_high
let offset_high_mv = (saw_input - vin_input)*1e3
let window_high_mv = (saw_high - tap_high)*1e3

print offset_low_mv offset_mid_mv offset_high_mv
print window_low_mv window_high_mv reset_mv
.endc

.end
