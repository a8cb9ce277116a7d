delay: comparator delay against overdrive
* ----------------------------------------------------------------------
* delay.sp: comparator delay against overdrive from 1 to 64 LSB
* ----------------------------------------------------------------------

.param vdd = 1.8

* Supplies and bias, the 5 uA reference drawn out of the diode group R
vdd VDD 0 {vdd}
vss VSS 0 0
iref VBP VSS 5u
xbias VBP ICB ITR ITL ITH ITI ITO VDD bias_mirror
vcascode_bias ICB VSS 0
vito ITO VSS 0
viti ITI VSS 0

* Thresholds and the auto-zero level, as the ladder gives them from
* the controller's 1.2 V VREF, and the three input levels. Ideal
* sources keep each overdrive exact, and keep the three input
* comparators, which share VAZ here, from kicking one another.
.param vref = 1.2
.param tap_l = {vref*4/24}
.param tap_h = {vref*20/24}
.param tap_az = {vref*21/24}
.param tap_r = {vref*22/24}
.param lsb = {(tap_h - tap_l)/64}
.param in_l = 0.2
.param in_m = 0.6
.param in_h = 1.0
vl VL VSS {tap_l}
vh VH VSS {tap_h}
vaz VAZ VSS {tap_az}
vr VR VSS {tap_r}
vil VIL VSS {in_l}
vim VIM VSS {in_m}
vih VIH VSS {in_h}

* Each input rests 1 LSB below its threshold and steps to 1, 2, 4, 8,
* 16, 32 and 64 LSB above it for 100 ns, one step every 300 ns after a
* first period that charges the boost capacitors. The input comparator
* at the high end stops at 8 LSB, which is VR, where the ramp stops.
* WIN_H and the reset comparator stop at 32 LSB, because 64 LSB would
* take them past the lowest VDD. A comparator that has stopped repeats
* its last step.
vpl PL VSS pwl(0 {tap_l-lsb}
+ 500n {tap_l-lsb} 500.1n {tap_l+1*lsb} 599n {tap_l+1*lsb} 599.1n {tap_l-lsb}
+ 800n {tap_l-lsb} 800.1n {tap_l+2*lsb} 899n {tap_l+2*lsb} 899.1n {tap_l-lsb}
+ 1100n {tap_l-lsb} 1100.1n {tap_l+4*lsb} 1199n {tap_l+4*lsb} 1199.1n {tap_l-lsb}
+ 1400n {tap_l-lsb} 1400.1n {tap_l+8*lsb} 1499n {tap_l+8*lsb} 1499.1n {tap_l-lsb}
+ 1700n {tap_l-lsb} 1700.1n {tap_l+16*lsb} 1799n {tap_l+16*lsb} 1799.1n {tap_l-lsb}
+ 2000n {tap_l-lsb} 2000.1n {tap_l+32*lsb} 2099n {tap_l+32*lsb} 2099.1n {tap_l-lsb}
+ 2300n {tap_l-lsb} 2300.1n {tap_l+64*lsb} 2399n {tap_l+64*lsb} 2399.1n {tap_l-lsb})
vph PH VSS pwl(0 {tap_h-lsb}
+ 500n {tap_h-lsb} 500.1n {tap_h+1*lsb} 599n {tap_h+1*lsb} 599.1n {tap_h-lsb}
+ 800n {tap_h-lsb} 800.1n {tap_h+2*lsb} 899n {tap_h+2*lsb} 899.1n {tap_h-lsb}
+ 1100n {tap_h-lsb} 1100.1n {tap_h+4*lsb} 1199n {tap_h+4*lsb} 1199.1n {tap_h-lsb}
+ 1400n {tap_h-lsb} 1400.1n {tap_h+8*lsb} 1499n {tap_h+8*lsb} 1499.1n {tap_h-lsb}
+ 1700n {tap_h-lsb} 1700.1n {tap_h+16*lsb} 1799n {tap_h+16*lsb} 1799.1n {tap_h-lsb}
+ 2000n {tap_h-lsb} 2000.1n {tap_h+32*lsb} 2099n {tap_h+32*lsb} 2099.1n {tap_h-lsb}
+ 2300n {tap_h-lsb} 2300.1n {tap_h+32*lsb} 2399n {tap_h+32*lsb} 2399.1n {tap_h-lsb})
vpr PR VSS pwl(0 {tap_r-lsb}
+ 500n {tap_r-lsb} 500.1n {tap_r+1*lsb} 599n {tap_r+1*lsb} 599.1n {tap_r-lsb}
+ 800n {tap_r-lsb} 800.1n {tap_r+2*lsb} 899n {tap_r+2*lsb} 899.1n {tap_r-lsb}
+ 1100n {tap_r-lsb} 1100.1n {tap_r+4*lsb} 1199n {tap_r+4*lsb} 1199.1n {tap_r-lsb}
+ 1400n {tap_r-lsb} 1400.1n {tap_r+8*lsb} 1499n {tap_r+8*lsb} 1499.1n {tap_r-lsb}
+ 1700n {tap_r-lsb} 1700.1n {tap_r+16*lsb} 1799n {tap_r+16*lsb} 1799.1n {tap_r-lsb}
+ 2000n {tap_r-lsb} 2000.1n {tap_r+32*lsb} 2099n {tap_r+32*lsb} 2099.1n {tap_r-lsb}
+ 2300n {tap_r-lsb} 2300.1n {tap_r+32*lsb} 2399n {tap_r+32*lsb} 2399.1n {tap_r-lsb})
vsl SL VSS pwl(0 {in_l-lsb}
+ 500n {in_l-lsb} 500.1n {in_l+1*lsb} 599n {in_l+1*lsb} 599.1n {in_l-lsb}
+ 800n {in_l-lsb} 800.1n {in_l+2*lsb} 899n {in_l+2*lsb} 899.1n {in_l-lsb}
+ 1100n {in_l-lsb} 1100.1n {in_l+4*lsb} 1199n {in_l+4*lsb} 1199.1n {in_l-lsb}
+ 1400n {in_l-lsb} 1400.1n {in_l+8*lsb} 1499n {in_l+8*lsb} 1499.1n {in_l-lsb}
+ 1700n {in_l-lsb} 1700.1n {in_l+16*lsb} 1799n {in_l+16*lsb} 1799.1n {in_l-lsb}
+ 2000n {in_l-lsb} 2000.1n {in_l+32*lsb} 2099n {in_l+32*lsb} 2099.1n {in_l-lsb}
+ 2300n {in_l-lsb} 2300.1n {in_l+64*lsb} 2399n {in_l+64*lsb} 2399.1n {in_l-lsb})
vsm SM VSS pwl(0 {in_m-lsb}
+ 500n {in_m-lsb} 500.1n {in_m+1*lsb} 599n {in_m+1*lsb} 599.1n {in_m-lsb}
+ 800n {in_m-lsb} 800.1n {in_m+2*lsb} 899n {in_m+2*lsb} 899.1n {in_m-lsb}
+ 1100n {in_m-lsb} 1100.1n {in_m+4*lsb} 1199n {in_m+4*lsb} 1199.1n {in_m-lsb}
+ 1400n {in_m-lsb} 1400.1n {in_m+8*lsb} 1499n {in_m+8*lsb} 1499.1n {in_m-lsb}
+ 1700n {in_m-lsb} 1700.1n {in_m+16*lsb} 1799n {in_m+16*lsb} 1799.1n {in_m-lsb}
+ 2000n {in_m-lsb} 2000.1n {in_m+32*lsb} 2099n {in_m+32*lsb} 2099.1n {in_m-lsb}
+ 2300n {in_m-lsb} 2300.1n {in_m+64*lsb} 2399n {in_m+64*lsb} 2399.1n {in_m-lsb})
vsh SH VSS pwl(0 {in_h-lsb}
+ 500n {in_h-lsb} 500.1n {in_h+1*lsb} 599n {in_h+1*lsb} 599.1n {in_h-lsb}
+ 800n {in_h-lsb} 800.1n {in_h+2*lsb} 899n {in_h+2*lsb} 899.1n {in_h-lsb}
+ 1100n {in_h-lsb} 1100.1n {in_h+4*lsb} 1199n {in_h+4*lsb} 1199.1n {in_h-lsb}
+ 1400n {in_h-lsb} 1400.1n {in_h+8*lsb} 1499n {in_h+8*lsb} 1499.1n {in_h-lsb}
+ 1700n {in_h-lsb} 1700.1n {in_h+8*lsb} 1799n {in_h+8*lsb} 1799.1n {in_h-lsb}
+ 2000n {in_h-lsb} 2000.1n {in_h+8*lsb} 2099n {in_h+8*lsb} 2099.1n {in_h-lsb}
+ 2300n {in_h-lsb} 2300.1n {in_h+8*lsb} 2399n {in_h+8*lsb} 2399.1n {in_h-lsb})

* The input comparators auto-zero at the start of each period, PHI1 for
* 39 ns and PHI2 for 120 ns, as the top cell drives them.
vphi1 PHI1 VSS pwl(
+ 0n {vdd} 39n {vdd} 39.1n 0 299n 0
+ 300.1n {vdd} 339n {vdd} 339.1n 0 599n 0
+ 600.1n {vdd} 639n {vdd} 639.1n 0 899n 0
+ 900.1n {vdd} 939n {vdd} 939.1n 0 1199n 0
+ 1200.1n {vdd} 1239n {vdd} 1239.1n 0 1499n 0
+ 1500.1n {vdd} 1539n {vdd} 1539.1n 0 1799n 0
+ 1800.1n {vdd} 1839n {vdd} 1839.1n 0 2099n 0
+ 2100.1n {vdd} 2139n {vdd} 2139.1n 0 2399n 0)
vphi2 PHI2 VSS pwl(
+ 0n {vdd} 120n {vdd} 120.1n 0 299n 0
+ 300.1n {vdd} 420n {vdd} 420.1n 0 599n 0
+ 600.1n {vdd} 720n {vdd} 720.1n 0 899n 0
+ 900.1n {vdd} 1020n {vdd} 1020.1n 0 1199n 0
+ 1200.1n {vdd} 1320n {vdd} 1320.1n 0 1499n 0
+ 1500.1n {vdd} 1620n {vdd} 1620.1n 0 1799n 0
+ 1800.1n {vdd} 1920n {vdd} 1920.1n 0 2099n 0
+ 2100.1n {vdd} 2220n {vdd} 2220.1n 0 2399n 0)

* Comparators, each output loaded with 25 fF, a gate of the counter,
* the phase logic or reset_delay with its wiring, as in the top cell.
* The input comparator sits at each end and the middle of the input
* range, each fed 4 uA as bias_mirror's ITI gives.
xlow   PL VL ITL VBP WIN_L VDD VSS comparator_p
xhigh  PH VH ITH VBP WIN_H VDD VSS comparator_n
xrst   PR VR ITR VBP RST VDD VSS comparator_n
xin_l  VIL SL VAZ PHI1 PHI2 ITA CMP_L VDD VSS input_comparator
xin_m  VIM SM VAZ PHI1 PHI2 ITM CMP_M VDD VSS input_comparator
xin_h  VIH SH VAZ PHI1 PHI2 ITN CMP_H VDD VSS input_comparator
iia VDD ITA 4u
iim VDD ITM 4u
iin VDD ITN 4u
cwl WIN_L VSS 25f
cwh WIN_H VSS 25f
crs RST VSS 25f
ccl CMP_L VSS 25f
ccm CMP_M VSS 25f
cch CMP_H VSS 25f

.tran 0.2n 2400n 0 1n
.option klu

.control
set num_threads=1
run
let half = @vdd[dc]/2
meas tran window_low_1 when v(WIN_L)=$&half rise=1 td=500n
meas tran window_high_1 when v(WIN_H)=$&half rise=1 td=500n
meas tran reset_1 when v(RST)=$&half rise=1 td=500n
meas tran input_low_1 when v(CMP_L)=$&half rise=1 td=500n
meas tran input_mid_1 when v(CMP_M)=$&half rise=1 td=500n
meas tran input_high_1 when v(CMP_H)=$&half rise=1 td=500n
meas tran window_low_2 when v(WIN_L)=$&half rise=1 td=800n
meas tran window_high_2 when v(WIN_H)=$&half rise=1 td=800n
meas tran reset_2 when v(RST)=$&half rise=1 td=800n
meas tran input_low_2 when v(CMP_L)=$&half rise=1 td=800n
meas tran input_mid_2 when v(CMP_M)=$&half rise=1 td=800n
meas tran input_high_2 when v(CMP_H)=$&half rise=1 td=800n
meas tran window_low_4 when v(WIN_L)=$&half rise=1 td=1100n
meas tran window_high_4 when v(WIN_H)=$&half rise=1 td=1100n
meas tran reset_4 when v(RST)=$&half rise=1 td=1100n
meas tran input_low_4 when v(CMP_L)=$&half rise=1 td=1100n
meas tran input_mid_4 when v(CMP_M)=$&half rise=1 td=1100n
meas tran input_high_4 when v(CMP_H)=$&half rise=1 td=1100n
meas tran window_low_8 when v(WIN_L)=$&half rise=1 td=1400n
meas tran window_high_8 when v(WIN_H)=$&half rise=1 td=1400n
meas tran reset_8 when v(RST)=$&half rise=1 td=1400n
meas tran input_low_8 when v(CMP_L)=$&half rise=1 td=1400n
meas tran input_mid_8 when v(CMP_M)=$&half rise=1 td=1400n
meas tran input_high_8 when v(CMP_H)=$&half rise=1 td=1400n
meas tran window_low_16 when v(WIN_L)=$&half rise=1 td=1700n
meas tran window_high_16 when v(WIN_H)=$&half rise=1 td=1700n
meas tran reset_16 when v(RST)=$&half rise=1 td=1700n
meas tran input_low_16 when v(CMP_L)=$&half rise=1 td=1700n
meas tran input_mid_16 when v(CMP_M)=$&half rise=1 td=1700n
meas tran window_low_32 when v(WIN_L)=$&half rise=1 td=2000n
meas tran window_high_32 when v(WIN_H)=$&half rise=1 td=2000n
meas tran reset_32 when v(RST)=$&half rise=1 td=2000n
meas tran input_low_32 when v(CMP_L)=$&half rise=1 td=2000n
meas tran input_mid_32 when v(CMP_M)=$&half rise=1 td=2000n
meas tran window_low_64 when v(WIN_L)=$&half rise=1 td=2300n
meas tran input_low_64 when v(CMP_L)=$&half rise=1 td=2300n
meas tran input_mid_64 when v(CMP_M)=$&half rise=1 td=2300n
let window_low_1lsb_ns = (window_low_1 - 500.05e-9)*1e9
let window_high_1lsb_ns = (window_high_1 - 500.05e-9)*1e9
let reset_1lsb_ns = (reset_1 - 500.05e-9)*1e9
let input_low_1lsb_ns = (input_low_1 - 500.05e-9)*1e9
let input_mid_1lsb_ns = (input_mid_1 - 500.05e-9)*1e9
let input_high_1lsb_ns = (input_high_1 - 500.05e-9)*1e9
let window_low_2lsb_ns = (window_low_2 - 800.05e-9)*1e9
let window_high_2lsb_ns = (window_high_2 - 800.05e-9)*1e9
let reset_2lsb_ns = (reset_2 - 800.05e-9)*1e9
let input_low_2lsb_ns = (input_low_2 - 800.05e-9)*1e9
let input_mid_2lsb_ns = (input_mid_2 - 800.05e-9)*1e9
let input_high_2lsb_ns = (input_high_2 - 800.05e-9)*1e9
let window_low_4lsb_ns = (window_low_4 - 1100.05e-9)*1e9
let window_high_4lsb_ns = (window_high_4 - 1100.05e-9)*1e9
let reset_4lsb_ns = (reset_4 - 1100.05e-9)*1e9
let input_low_4lsb_ns = (input_low_4 - 1100.05e-9)*1e9
let input_mid_4lsb_ns = (input_mid_4 - 1100.05e-9)*1e9
let input_high_4lsb_ns = (input_high_4 - 1100.05e-9)*1e9
let window_low_8lsb_ns = (window_low_8 - 1400.05e-9)*1e9
let window_high_8lsb_ns = (window_high_8 - 1400.05e-9)*1e9
let reset_8lsb_ns = (reset_8 - 1400.05e-9)*1e9
let input_low_8lsb_ns = (input_low_8 - 1400.05e-9)*1e9
let input_mid_8lsb_ns = (input_mid_8 - 1400.05e-9)*1e9
let input_high_8lsb_ns = (input_high_8 - 1400.05e-9)*1e9
let window_low_16lsb_ns = (window_low_16 - 1700.05e-9)*1e9
let window_high_16lsb_ns = (window_high_16 - 1700.05e-9)*1e9
let reset_16lsb_ns = (reset_16 - 1700.05e-9)*1e9
let input_low_16lsb_ns = (input_low_16 - 1700.05e-9)*1e9
let input_mid_16lsb_ns = (input_mid_16 - 1700.05e-9)*1e9
let window_low_32lsb_ns = (window_low_32 - 2000.05e-9)*1e9
let window_high_32lsb_ns = (window_high_32 - 2000.05e-9)*1e9
let reset_32lsb_ns = (reset_32 - 2000.05e-9)*1e9
let input_low_32lsb_ns = (input_low_32 - 2000.05e-9)*1e9
let input_mid_32lsb_ns = (input_mid_32 - 2000.05e-9)*1e9
let window_low_64lsb_ns = (window_low_64 - 2300.05e-9)*1e9
let input_low_64lsb_ns = (input_low_64 - 2300.05e-9)*1e9
let input_mid_64lsb_ns = (input_mid_64 - 2300.05e-9)*1e9

* One figure for each comparator at 1 LSB, the derived row's
let delay_1lsb_ns = window_low_1lsb_ns
print delay_1lsb_ns
let delay_1lsb_ns = window_high_1lsb_ns
print delay_1lsb_ns
let delay_1lsb_ns = reset_1lsb_ns
print delay_1lsb_ns
let delay_1lsb_ns = input_low_1lsb_ns
print delay_1lsb_ns
let delay_1lsb_ns = input_mid_1lsb_ns
print delay_1lsb_ns
let delay_1lsb_ns = input_high_1lsb_ns
print delay_1lsb_ns

print window_low_1lsb_ns window_high_1lsb_ns reset_1lsb_ns input_low_1lsb_ns input_mid_1lsb_ns input_high_1lsb_ns
print window_low_2lsb_ns window_high_2lsb_ns reset_2lsb_ns input_low_2lsb_ns input_mid_2lsb_ns input_high_2lsb_ns
print window_low_4lsb_ns window_high_4lsb_ns reset_4lsb_ns input_low_4lsb_ns input_mid_4lsb_ns input_high_4lsb_ns
print window_low_8lsb_ns window_high_8lsb_ns reset_8lsb_ns input_low_8lsb_ns input_mid_8lsb_ns input_high_8lsb_ns
print window_low_16lsb_ns window_high_16lsb_ns reset_16lsb_ns input_low_16lsb_ns input_mid_16lsb_ns
print window_low_32lsb_ns window_high_32lsb_ns reset_32lsb_ns input_low_32lsb_ns input_mid_32lsb_ns
print window_low_64lsb_ns input_low_64lsb_ns input_mid_64lsb_ns
.endc

.end
