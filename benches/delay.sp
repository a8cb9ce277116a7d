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

* Thresholds and the auto-zero level, as the ladder gives them
vl VL VSS {vdd*4/36}
vh VH VSS {vdd*20/36}
vr VR VSS {vdd*22/36}
vaz VAZ VSS {vdd*24/36}
vil VIL VSS {vdd*0.111}
vim VIM VSS {vdd*0.333}
vih VIH VSS {vdd*0.556}

* Each input rests 1 LSB below its threshold and steps to 1, 2, 4, 8,
* 16, 32 and 64 LSB above it for 100 ns, one step every 300 ns after a
* first period that charges the boost capacitors. The reset
* comparator and the input comparator at the high end stop at 32 LSB,
* past which the ramp never goes.
vpl PL VSS pwl(0 {vdd*4/36-vdd*16/36/64}
+ 500n {vdd*4/36-vdd*16/36/64} 500.1n {vdd*4/36+1*vdd*16/36/64} 599n {vdd*4/36+1*vdd*16/36/64} 599.1n {vdd*4/36-vdd*16/36/64}
+ 800n {vdd*4/36-vdd*16/36/64} 800.1n {vdd*4/36+2*vdd*16/36/64} 899n {vdd*4/36+2*vdd*16/36/64} 899.1n {vdd*4/36-vdd*16/36/64}
+ 1100n {vdd*4/36-vdd*16/36/64} 1100.1n {vdd*4/36+4*vdd*16/36/64} 1199n {vdd*4/36+4*vdd*16/36/64} 1199.1n {vdd*4/36-vdd*16/36/64}
+ 1400n {vdd*4/36-vdd*16/36/64} 1400.1n {vdd*4/36+8*vdd*16/36/64} 1499n {vdd*4/36+8*vdd*16/36/64} 1499.1n {vdd*4/36-vdd*16/36/64}
+ 1700n {vdd*4/36-vdd*16/36/64} 1700.1n {vdd*4/36+16*vdd*16/36/64} 1799n {vdd*4/36+16*vdd*16/36/64} 1799.1n {vdd*4/36-vdd*16/36/64}
+ 2000n {vdd*4/36-vdd*16/36/64} 2000.1n {vdd*4/36+32*vdd*16/36/64} 2099n {vdd*4/36+32*vdd*16/36/64} 2099.1n {vdd*4/36-vdd*16/36/64}
+ 2300n {vdd*4/36-vdd*16/36/64} 2300.1n {vdd*4/36+64*vdd*16/36/64} 2399n {vdd*4/36+64*vdd*16/36/64} 2399.1n {vdd*4/36-vdd*16/36/64})
vph PH VSS pwl(0 {vdd*20/36-vdd*16/36/64}
+ 500n {vdd*20/36-vdd*16/36/64} 500.1n {vdd*20/36+1*vdd*16/36/64} 599n {vdd*20/36+1*vdd*16/36/64} 599.1n {vdd*20/36-vdd*16/36/64}
+ 800n {vdd*20/36-vdd*16/36/64} 800.1n {vdd*20/36+2*vdd*16/36/64} 899n {vdd*20/36+2*vdd*16/36/64} 899.1n {vdd*20/36-vdd*16/36/64}
+ 1100n {vdd*20/36-vdd*16/36/64} 1100.1n {vdd*20/36+4*vdd*16/36/64} 1199n {vdd*20/36+4*vdd*16/36/64} 1199.1n {vdd*20/36-vdd*16/36/64}
+ 1400n {vdd*20/36-vdd*16/36/64} 1400.1n {vdd*20/36+8*vdd*16/36/64} 1499n {vdd*20/36+8*vdd*16/36/64} 1499.1n {vdd*20/36-vdd*16/36/64}
+ 1700n {vdd*20/36-vdd*16/36/64} 1700.1n {vdd*20/36+16*vdd*16/36/64} 1799n {vdd*20/36+16*vdd*16/36/64} 1799.1n {vdd*20/36-vdd*16/36/64}
+ 2000n {vdd*20/36-vdd*16/36/64} 2000.1n {vdd*20/36+32*vdd*16/36/64} 2099n {vdd*20/36+32*vdd*16/36/64} 2099.1n {vdd*20/36-vdd*16/36/64}
+ 2300n {vdd*20/36-vdd*16/36/64} 2300.1n {vdd*20/36+64*vdd*16/36/64} 2399n {vdd*20/36+64*vdd*16/36/64} 2399.1n {vdd*20/36-vdd*16/36/64})
vpr PR VSS pwl(0 {vdd*22/36-vdd*16/36/64}
+ 500n {vdd*22/36-vdd*16/36/64} 500.1n {vdd*22/36+1*vdd*16/36/64} 599n {vdd*22/36+1*vdd*16/36/64} 599.1n {vdd*22/36-vdd*16/36/64}
+ 800n {vdd*22/36-vdd*16/36/64} 800.1n {vdd*22/36+2*vdd*16/36/64} 899n {vdd*22/36+2*vdd*16/36/64} 899.1n {vdd*22/36-vdd*16/36/64}
+ 1100n {vdd*22/36-vdd*16/36/64} 1100.1n {vdd*22/36+4*vdd*16/36/64} 1199n {vdd*22/36+4*vdd*16/36/64} 1199.1n {vdd*22/36-vdd*16/36/64}
+ 1400n {vdd*22/36-vdd*16/36/64} 1400.1n {vdd*22/36+8*vdd*16/36/64} 1499n {vdd*22/36+8*vdd*16/36/64} 1499.1n {vdd*22/36-vdd*16/36/64}
+ 1700n {vdd*22/36-vdd*16/36/64} 1700.1n {vdd*22/36+16*vdd*16/36/64} 1799n {vdd*22/36+16*vdd*16/36/64} 1799.1n {vdd*22/36-vdd*16/36/64}
+ 2000n {vdd*22/36-vdd*16/36/64} 2000.1n {vdd*22/36+32*vdd*16/36/64} 2099n {vdd*22/36+32*vdd*16/36/64} 2099.1n {vdd*22/36-vdd*16/36/64}
+ 2300n {vdd*22/36-vdd*16/36/64} 2300.1n {vdd*22/36+32*vdd*16/36/64} 2399n {vdd*22/36+32*vdd*16/36/64} 2399.1n {vdd*22/36-vdd*16/36/64})
vsl SL VSS pwl(0 {vdd*0.111-vdd*16/36/64}
+ 500n {vdd*0.111-vdd*16/36/64} 500.1n {vdd*0.111+1*vdd*16/36/64} 599n {vdd*0.111+1*vdd*16/36/64} 599.1n {vdd*0.111-vdd*16/36/64}
+ 800n {vdd*0.111-vdd*16/36/64} 800.1n {vdd*0.111+2*vdd*16/36/64} 899n {vdd*0.111+2*vdd*16/36/64} 899.1n {vdd*0.111-vdd*16/36/64}
+ 1100n {vdd*0.111-vdd*16/36/64} 1100.1n {vdd*0.111+4*vdd*16/36/64} 1199n {vdd*0.111+4*vdd*16/36/64} 1199.1n {vdd*0.111-vdd*16/36/64}
+ 1400n {vdd*0.111-vdd*16/36/64} 1400.1n {vdd*0.111+8*vdd*16/36/64} 1499n {vdd*0.111+8*vdd*16/36/64} 1499.1n {vdd*0.111-vdd*16/36/64}
+ 1700n {vdd*0.111-vdd*16/36/64} 1700.1n {vdd*0.111+16*vdd*16/36/64} 1799n {vdd*0.111+16*vdd*16/36/64} 1799.1n {vdd*0.111-vdd*16/36/64}
+ 2000n {vdd*0.111-vdd*16/36/64} 2000.1n {vdd*0.111+32*vdd*16/36/64} 2099n {vdd*0.111+32*vdd*16/36/64} 2099.1n {vdd*0.111-vdd*16/36/64}
+ 2300n {vdd*0.111-vdd*16/36/64} 2300.1n {vdd*0.111+64*vdd*16/36/64} 2399n {vdd*0.111+64*vdd*16/36/64} 2399.1n {vdd*0.111-vdd*16/36/64})
vsm SM VSS pwl(0 {vdd*0.333-vdd*16/36/64}
+ 500n {vdd*0.333-vdd*16/36/64} 500.1n {vdd*0.333+1*vdd*16/36/64} 599n {vdd*0.333+1*vdd*16/36/64} 599.1n {vdd*0.333-vdd*16/36/64}
+ 800n {vdd*0.333-vdd*16/36/64} 800.1n {vdd*0.333+2*vdd*16/36/64} 899n {vdd*0.333+2*vdd*16/36/64} 899.1n {vdd*0.333-vdd*16/36/64}
+ 1100n {vdd*0.333-vdd*16/36/64} 1100.1n {vdd*0.333+4*vdd*16/36/64} 1199n {vdd*0.333+4*vdd*16/36/64} 1199.1n {vdd*0.333-vdd*16/36/64}
+ 1400n {vdd*0.333-vdd*16/36/64} 1400.1n {vdd*0.333+8*vdd*16/36/64} 1499n {vdd*0.333+8*vdd*16/36/64} 1499.1n {vdd*0.333-vdd*16/36/64}
+ 1700n {vdd*0.333-vdd*16/36/64} 1700.1n {vdd*0.333+16*vdd*16/36/64} 1799n {vdd*0.333+16*vdd*16/36/64} 1799.1n {vdd*0.333-vdd*16/36/64}
+ 2000n {vdd*0.333-vdd*16/36/64} 2000.1n {vdd*0.333+32*vdd*16/36/64} 2099n {vdd*0.333+32*vdd*16/36/64} 2099.1n {vdd*0.333-vdd*16/36/64}
+ 2300n {vdd*0.333-vdd*16/36/64} 2300.1n {vdd*0.333+64*vdd*16/36/64} 2399n {vdd*0.333+64*vdd*16/36/64} 2399.1n {vdd*0.333-vdd*16/36/64})
vsh SH VSS pwl(0 {vdd*0.556-vdd*16/36/64}
+ 500n {vdd*0.556-vdd*16/36/64} 500.1n {vdd*0.556+1*vdd*16/36/64} 599n {vdd*0.556+1*vdd*16/36/64} 599.1n {vdd*0.556-vdd*16/36/64}
+ 800n {vdd*0.556-vdd*16/36/64} 800.1n {vdd*0.556+2*vdd*16/36/64} 899n {vdd*0.556+2*vdd*16/36/64} 899.1n {vdd*0.556-vdd*16/36/64}
+ 1100n {vdd*0.556-vdd*16/36/64} 1100.1n {vdd*0.556+4*vdd*16/36/64} 1199n {vdd*0.556+4*vdd*16/36/64} 1199.1n {vdd*0.556-vdd*16/36/64}
+ 1400n {vdd*0.556-vdd*16/36/64} 1400.1n {vdd*0.556+8*vdd*16/36/64} 1499n {vdd*0.556+8*vdd*16/36/64} 1499.1n {vdd*0.556-vdd*16/36/64}
+ 1700n {vdd*0.556-vdd*16/36/64} 1700.1n {vdd*0.556+16*vdd*16/36/64} 1799n {vdd*0.556+16*vdd*16/36/64} 1799.1n {vdd*0.556-vdd*16/36/64}
+ 2000n {vdd*0.556-vdd*16/36/64} 2000.1n {vdd*0.556+32*vdd*16/36/64} 2099n {vdd*0.556+32*vdd*16/36/64} 2099.1n {vdd*0.556-vdd*16/36/64}
+ 2300n {vdd*0.556-vdd*16/36/64} 2300.1n {vdd*0.556+32*vdd*16/36/64} 2399n {vdd*0.556+32*vdd*16/36/64} 2399.1n {vdd*0.556-vdd*16/36/64})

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
meas tran input_high_16 when v(CMP_H)=$&half rise=1 td=1700n
meas tran window_low_32 when v(WIN_L)=$&half rise=1 td=2000n
meas tran window_high_32 when v(WIN_H)=$&half rise=1 td=2000n
meas tran reset_32 when v(RST)=$&half rise=1 td=2000n
meas tran input_low_32 when v(CMP_L)=$&half rise=1 td=2000n
meas tran input_mid_32 when v(CMP_M)=$&half rise=1 td=2000n
meas tran input_high_32 when v(CMP_H)=$&half rise=1 td=2000n
meas tran window_low_64 when v(WIN_L)=$&half rise=1 td=2300n
meas tran window_high_64 when v(WIN_H)=$&half rise=1 td=2300n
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
let input_high_16lsb_ns = (input_high_16 - 1700.05e-9)*1e9
let window_low_32lsb_ns = (window_low_32 - 2000.05e-9)*1e9
let window_high_32lsb_ns = (window_high_32 - 2000.05e-9)*1e9
let reset_32lsb_ns = (reset_32 - 2000.05e-9)*1e9
let input_low_32lsb_ns = (input_low_32 - 2000.05e-9)*1e9
let input_mid_32lsb_ns = (input_mid_32 - 2000.05e-9)*1e9
let input_high_32lsb_ns = (input_high_32 - 2000.05e-9)*1e9
let window_low_64lsb_ns = (window_low_64 - 2300.05e-9)*1e9
let window_high_64lsb_ns = (window_high_64 - 2300.05e-9)*1e9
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
print window_low_16lsb_ns window_high_16lsb_ns reset_16lsb_ns input_low_16lsb_ns input_mid_16lsb_ns input_high_16lsb_ns
print window_low_32lsb_ns window_high_32lsb_ns reset_32lsb_ns input_low_32lsb_ns input_mid_32lsb_ns input_high_32lsb_ns
print window_low_64lsb_ns window_high_64lsb_ns input_low_64lsb_ns input_mid_64lsb_ns
.endc

.end
