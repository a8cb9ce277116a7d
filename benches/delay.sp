delay: comparator delay against overdrive
* ----------------------------------------------------------------------
* delay.sp: comparator delay against overdrive from 1 to 64 LSB
* ----------------------------------------------------------------------

.param vdd = 1.8

* Supplies and bias, the 5 uA reference drawn out of the diode group R
vdd VDD 0 {vdd}
vss VSS 0 0
iref VBP VSS 5u
xbias VBP ISAW ITR ITL ITH ITI ITO VDD bias_mirror
vsaw ISAW VSS 0
vito ITO VSS 0

* Thresholds and the auto-zero level, as the ladder gives them
vl VL VSS {vdd*4/36}
vh VH VSS {vdd*20/36}
vr VR VSS {vdd*22/36}
vin VIN VSS {vdd*12/36}

* Each input rests 1 LSB below its threshold and steps to 1, 2, 4, 8,
* 16, 32 and 64 LSB above it, one step every 500 ns. The reset
* comparator's steps stop at 32 LSB, the last that stays below VDD.
vpl PL VSS pwl(
+ 0 {vdd*4/36-vdd*16/36/64} 300n {vdd*4/36-vdd*16/36/64} 300.1n {vdd*4/36+1*vdd*16/36/64}
+ 499n {vdd*4/36+1*vdd*16/36/64} 499.1n {vdd*4/36-vdd*16/36/64}
+ 800n {vdd*4/36-vdd*16/36/64} 800.1n {vdd*4/36+2*vdd*16/36/64}
+ 999n {vdd*4/36+2*vdd*16/36/64} 999.1n {vdd*4/36-vdd*16/36/64}
+ 1300n {vdd*4/36-vdd*16/36/64} 1300.1n {vdd*4/36+4*vdd*16/36/64}
+ 1499n {vdd*4/36+4*vdd*16/36/64} 1499.1n {vdd*4/36-vdd*16/36/64}
+ 1800n {vdd*4/36-vdd*16/36/64} 1800.1n {vdd*4/36+8*vdd*16/36/64}
+ 1999n {vdd*4/36+8*vdd*16/36/64} 1999.1n {vdd*4/36-vdd*16/36/64}
+ 2300n {vdd*4/36-vdd*16/36/64} 2300.1n {vdd*4/36+16*vdd*16/36/64}
+ 2499n {vdd*4/36+16*vdd*16/36/64} 2499.1n {vdd*4/36-vdd*16/36/64}
+ 2800n {vdd*4/36-vdd*16/36/64} 2800.1n {vdd*4/36+32*vdd*16/36/64}
+ 2999n {vdd*4/36+32*vdd*16/36/64} 2999.1n {vdd*4/36-vdd*16/36/64}
+ 3300n {vdd*4/36-vdd*16/36/64} 3300.1n {vdd*4/36+64*vdd*16/36/64}
+ 3499n {vdd*4/36+64*vdd*16/36/64} 3499.1n {vdd*4/36-vdd*16/36/64})
vph PH VSS pwl(
+ 0 {vdd*20/36-vdd*16/36/64} 300n {vdd*20/36-vdd*16/36/64}
+ 300.1n {vdd*20/36+1*vdd*16/36/64} 499n {vdd*20/36+1*vdd*16/36/64}
+ 499.1n {vdd*20/36-vdd*16/36/64} 800n {vdd*20/36-vdd*16/36/64}
+ 800.1n {vdd*20/36+2*vdd*16/36/64} 999n {vdd*20/36+2*vdd*16/36/64}
+ 999.1n {vdd*20/36-vdd*16/36/64} 1300n {vdd*20/36-vdd*16/36/64}
+ 1300.1n {vdd*20/36+4*vdd*16/36/64} 1499n {vdd*20/36+4*vdd*16/36/64}
+ 1499.1n {vdd*20/36-vdd*16/36/64} 1800n {vdd*20/36-vdd*16/36/64}
+ 1800.1n {vdd*20/36+8*vdd*16/36/64} 1999n {vdd*20/36+8*vdd*16/36/64}
+ 1999.1n {vdd*20/36-vdd*16/36/64} 2300n {vdd*20/36-vdd*16/36/64}
+ 2300.1n {vdd*20/36+16*vdd*16/36/64} 2499n {vdd*20/36+16*vdd*16/36/64}
+ 2499.1n {vdd*20/36-vdd*16/36/64} 2800n {vdd*20/36-vdd*16/36/64}
+ 2800.1n {vdd*20/36+32*vdd*16/36/64} 2999n {vdd*20/36+32*vdd*16/36/64}
+ 2999.1n {vdd*20/36-vdd*16/36/64} 3300n {vdd*20/36-vdd*16/36/64}
+ 3300.1n {vdd*20/36+64*vdd*16/36/64} 3499n {vdd*20/36+64*vdd*16/36/64}
+ 3499.1n {vdd*20/36-vdd*16/36/64})
vpr PR VSS pwl(
+ 0 {vdd*22/36-vdd*16/36/64} 300n {vdd*22/36-vdd*16/36/64}
+ 300.1n {vdd*22/36+1*vdd*16/36/64} 499n {vdd*22/36+1*vdd*16/36/64}
+ 499.1n {vdd*22/36-vdd*16/36/64} 800n {vdd*22/36-vdd*16/36/64}
+ 800.1n {vdd*22/36+2*vdd*16/36/64} 999n {vdd*22/36+2*vdd*16/36/64}
+ 999.1n {vdd*22/36-vdd*16/36/64} 1300n {vdd*22/36-vdd*16/36/64}
+ 1300.1n {vdd*22/36+4*vdd*16/36/64} 1499n {vdd*22/36+4*vdd*16/36/64}
+ 1499.1n {vdd*22/36-vdd*16/36/64} 1800n {vdd*22/36-vdd*16/36/64}
+ 1800.1n {vdd*22/36+8*vdd*16/36/64} 1999n {vdd*22/36+8*vdd*16/36/64}
+ 1999.1n {vdd*22/36-vdd*16/36/64} 2300n {vdd*22/36-vdd*16/36/64}
+ 2300.1n {vdd*22/36+16*vdd*16/36/64} 2499n {vdd*22/36+16*vdd*16/36/64}
+ 2499.1n {vdd*22/36-vdd*16/36/64} 2800n {vdd*22/36-vdd*16/36/64}
+ 2800.1n {vdd*22/36+32*vdd*16/36/64} 2999n {vdd*22/36+32*vdd*16/36/64}
+ 2999.1n {vdd*22/36-vdd*16/36/64} 3300n {vdd*22/36-vdd*16/36/64}
+ 3300.1n {vdd*22/36+32*vdd*16/36/64} 3499n {vdd*22/36+32*vdd*16/36/64}
+ 3499.1n {vdd*22/36-vdd*16/36/64})
vps PS VSS pwl(
+ 0 {vdd*12/36-vdd*16/36/64} 300n {vdd*12/36-vdd*16/36/64}
+ 300.1n {vdd*12/36+1*vdd*16/36/64} 499n {vdd*12/36+1*vdd*16/36/64}
+ 499.1n {vdd*12/36-vdd*16/36/64} 800n {vdd*12/36-vdd*16/36/64}
+ 800.1n {vdd*12/36+2*vdd*16/36/64} 999n {vdd*12/36+2*vdd*16/36/64}
+ 999.1n {vdd*12/36-vdd*16/36/64} 1300n {vdd*12/36-vdd*16/36/64}
+ 1300.1n {vdd*12/36+4*vdd*16/36/64} 1499n {vdd*12/36+4*vdd*16/36/64}
+ 1499.1n {vdd*12/36-vdd*16/36/64} 1800n {vdd*12/36-vdd*16/36/64}
+ 1800.1n {vdd*12/36+8*vdd*16/36/64} 1999n {vdd*12/36+8*vdd*16/36/64}
+ 1999.1n {vdd*12/36-vdd*16/36/64} 2300n {vdd*12/36-vdd*16/36/64}
+ 2300.1n {vdd*12/36+16*vdd*16/36/64} 2499n {vdd*12/36+16*vdd*16/36/64}
+ 2499.1n {vdd*12/36-vdd*16/36/64} 2800n {vdd*12/36-vdd*16/36/64}
+ 2800.1n {vdd*12/36+32*vdd*16/36/64} 2999n {vdd*12/36+32*vdd*16/36/64}
+ 2999.1n {vdd*12/36-vdd*16/36/64} 3300n {vdd*12/36-vdd*16/36/64}
+ 3300.1n {vdd*12/36+64*vdd*16/36/64} 3499n {vdd*12/36+64*vdd*16/36/64}
+ 3499.1n {vdd*12/36-vdd*16/36/64})

* The input comparator auto-zeroes at the start of each step, PHI1 for
* 20 ns and PHI2 for 100 ns, as in the offset bench.
vphi2 PHI2 VSS pwl(
+ 0n {vdd} 100n {vdd} 100.1n 0 500n 0
+ 500.1n {vdd} 600n {vdd} 600.1n 0 1000n 0
+ 1000.1n {vdd} 1100n {vdd} 1100.1n 0 1500n 0
+ 1500.1n {vdd} 1600n {vdd} 1600.1n 0 2000n 0
+ 2000.1n {vdd} 2100n {vdd} 2100.1n 0 2500n 0
+ 2500.1n {vdd} 2600n {vdd} 2600.1n 0 3000n 0
+ 3000.1n {vdd} 3100n {vdd} 3100.1n 0 3500n 0)

vphi1 PHI1 VSS pwl(
+ 0n {vdd} 20n {vdd} 20.1n 0 500n 0
+ 500.1n {vdd} 520n {vdd} 520.1n 0 1000n 0
+ 1000.1n {vdd} 1020n {vdd} 1020.1n 0 1500n 0
+ 1500.1n {vdd} 1520n {vdd} 1520.1n 0 2000n 0
+ 2000.1n {vdd} 2020n {vdd} 2020.1n 0 2500n 0
+ 2500.1n {vdd} 2520n {vdd} 2520.1n 0 3000n 0
+ 3000.1n {vdd} 3020n {vdd} 3020.1n 0 3500n 0)

xlow  PL VL ITL VBP WIN_L VDD VSS comparator_p
xhigh PH VH ITH VBP WIN_H VDD VSS comparator_n
xrst  PR VR ITR VBP RST VDD VSS comparator_n
xin   VIN PS VH PHI1 PHI2 ITI CMP VDD VSS input_comparator

* The window comparators' outputs are loaded as in the top cell, and
* the reset comparator drives the reset chain with its switch parked.
cwl WIN_L VSS 25f
cwh WIN_H VSS 25f
xdelay RST VBP SAW_RE SAW VDD VSS reset_delay
vsw SAW VSS 0

.tran 0.5n 3500n

.control
set num_threads=1
run
meas tran window_low_1 when v(WIN_L)={vdd/2} rise=1 td=300n
meas tran window_high_1 when v(WIN_H)={vdd/2} rise=1 td=300n
meas tran reset_1 when v(RST)={vdd/2} rise=1 td=300n
meas tran input_1 when v(CMP)={vdd/2} rise=1 td=300n
meas tran window_low_2 when v(WIN_L)={vdd/2} rise=1 td=800n
meas tran window_high_2 when v(WIN_H)={vdd/2} rise=1 td=800n
meas tran reset_2 when v(RST)={vdd/2} rise=1 td=800n
meas tran input_2 when v(CMP)={vdd/2} rise=1 td=800n
meas tran window_low_4 when v(WIN_L)={vdd/2} rise=1 td=1300n
meas tran window_high_4 when v(WIN_H)={vdd/2} rise=1 td=1300n
meas tran reset_4 when v(RST)={vdd/2} rise=1 td=1300n
meas tran input_4 when v(CMP)={vdd/2} rise=1 td=1300n
meas tran window_low_8 when v(WIN_L)={vdd/2} rise=1 td=1800n
meas tran window_high_8 when v(WIN_H)={vdd/2} rise=1 td=1800n
meas tran reset_8 when v(RST)={vdd/2} rise=1 td=1800n
meas tran input_8 when v(CMP)={vdd/2} rise=1 td=1800n
meas tran window_low_16 when v(WIN_L)={vdd/2} rise=1 td=2300n
meas tran window_high_16 when v(WIN_H)={vdd/2} rise=1 td=2300n
meas tran reset_16 when v(RST)={vdd/2} rise=1 td=2300n
meas tran input_16 when v(CMP)={vdd/2} rise=1 td=2300n
meas tran window_low_32 when v(WIN_L)={vdd/2} rise=1 td=2800n
meas tran window_high_32 when v(WIN_H)={vdd/2} rise=1 td=2800n
meas tran reset_32 when v(RST)={vdd/2} rise=1 td=2800n
meas tran input_32 when v(CMP)={vdd/2} rise=1 td=2800n
meas tran window_low_64 when v(WIN_L)={vdd/2} rise=1 td=3300n
meas tran window_high_64 when v(WIN_H)={vdd/2} rise=1 td=3300n
meas tran input_64 when v(CMP)={vdd/2} rise=1 td=3300n

let window_low_1lsb_ns = (window_low_1 - 300.05e-9)*1e9
let window_high_1lsb_ns = (window_high_1 - 300.05e-9)*1e9
let reset_1lsb_ns = (reset_1 - 300.05e-9)*1e9
let input_1lsb_ns = (input_1 - 300.05e-9)*1e9
let window_low_2lsb_ns = (window_low_2 - 800.05e-9)*1e9
let window_high_2lsb_ns = (window_high_2 - 800.05e-9)*1e9
let reset_2lsb_ns = (reset_2 - 800.05e-9)*1e9
let input_2lsb_ns = (input_2 - 800.05e-9)*1e9
let window_low_4lsb_ns = (window_low_4 - 1300.05e-9)*1e9
let window_high_4lsb_ns = (window_high_4 - 1300.05e-9)*1e9
let reset_4lsb_ns = (reset_4 - 1300.05e-9)*1e9
let input_4lsb_ns = (input_4 - 1300.05e-9)*1e9
let window_low_8lsb_ns = (window_low_8 - 1800.05e-9)*1e9
let window_high_8lsb_ns = (window_high_8 - 1800.05e-9)*1e9
let reset_8lsb_ns = (reset_8 - 1800.05e-9)*1e9
let input_8lsb_ns = (input_8 - 1800.05e-9)*1e9
let window_low_16lsb_ns = (window_low_16 - 2300.05e-9)*1e9
let window_high_16lsb_ns = (window_high_16 - 2300.05e-9)*1e9
let reset_16lsb_ns = (reset_16 - 2300.05e-9)*1e9
let input_16lsb_ns = (input_16 - 2300.05e-9)*1e9
let window_low_32lsb_ns = (window_low_32 - 2800.05e-9)*1e9
let window_high_32lsb_ns = (window_high_32 - 2800.05e-9)*1e9
let reset_32lsb_ns = (reset_32 - 2800.05e-9)*1e9
let input_32lsb_ns = (input_32 - 2800.05e-9)*1e9
let window_low_64lsb_ns = (window_low_64 - 3300.05e-9)*1e9
let window_high_64lsb_ns = (window_high_64 - 3300.05e-9)*1e9
let input_64lsb_ns = (input_64 - 3300.05e-9)*1e9

* One figure for each comparator at 1 LSB, the derived row's
let delay_1lsb_ns = window_low_1lsb_ns
print delay_1lsb_ns
let delay_1lsb_ns = window_high_1lsb_ns
print delay_1lsb_ns
let delay_1lsb_ns = reset_1lsb_ns
print delay_1lsb_ns
let delay_1lsb_ns = input_1lsb_ns
print delay_1lsb_ns

print window_low_1lsb_ns window_high_1lsb_ns reset_1lsb_ns input_1lsb_ns
print window_low_2lsb_ns window_high_2lsb_ns reset_2lsb_ns input_2lsb_ns
print window_low_4lsb_ns window_high_4lsb_ns reset_4lsb_ns input_4lsb_ns
print window_low_8lsb_ns window_high_8lsb_ns reset_8lsb_ns input_8lsb_ns
print window_low_16lsb_ns window_high_16lsb_ns reset_16lsb_ns input_16lsb_ns
print window_low_32lsb_ns window_high_32lsb_ns reset_32lsb_ns input_32lsb_ns
print window_low_64lsb_ns window_high_64lsb_ns input_64lsb_ns
.endc

.end
