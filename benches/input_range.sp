input_range: ends of the input range in volts
* ----------------------------------------------------------------------
* input_range.sp: ends of the input range in volts
* ----------------------------------------------------------------------

.param vdd = 1.8
.param lsb = 12.5m
.param near = {3*lsb}

* The ramp starts 70 mV under VR, as in the ramp bench. The high end
* is taken on the second whole ramp and the low end on the third,
* because at ss and -40 C the hold capacitor REF has not settled in the
* first auto-zero after the start, and the first ramp's lag at the high
* end read 26 mV against 11 mV on the next. The run stops early in the
* third ramp, late enough for the 2.4 us period of the slowest crossing.
vdd VDD 0 {vdd}
vss VSS 0 0
vref VREF VSS 1.2
vpd PD VSS 0
xloop VDD VSS VREF PD SAW_RE VSAW VL VH VR VAZ VBP ITL ITH ITI saw_loop

* Window and input comparators
xlow  VSAW VL ITL VBP WIN_L VDD VSS comparator_p
xhigh VSAW VH ITH VBP WIN_H VDD VSS comparator_n
xin   VIN VSAW VAZ SAW_RE PHI2 ITI CMP VDD VSS input_comparator

* Output loads, wiring and one kit inverter each
cwl WIN_L  VSS 25f
cwh WIN_H  VSS 25f
ccm CMP    VSS 25f
cre SAW_RE VSS 25f
xgl WIN_L  VSS VSS VDD VDD WIN_L_B  sky130_fd_sc_hd__inv_1
xgh WIN_H  VSS VSS VDD VDD WIN_H_B  sky130_fd_sc_hd__inv_1
xgm CMP    VSS VSS VDD VDD CMP_B    sky130_fd_sc_hd__inv_1
xgr SAW_RE VSS VSS VDD VDD SAW_RE_B sky130_fd_sc_hd__inv_1

* Phase logic stand-in
* PHI2 rises with SAW_RE and falls 81 ns after SAW_RE falls, the
* shortest hold that the phase logic gives. SELECT moves VIN to the low
* end at the first WIN_H edge after the second reset, which leaves the
* VIN pin about 15 time constants to settle before the next sample ends.
abridge [SAW_RE WIN_H VDD] [reset_d high_d one_d] threshold
ahold   reset_d phi2_d hold
aarm    one_d reset_d null null armed_d null register
arearm  armed_d reset_d null null second_d null register
aselect second_d high_d null null select_d null register
adrive  [phi2_d select_d] [PHI2 SELECT] drive
.model threshold adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n)
.model hold      d_buffer(rise_delay=0.1n fall_delay=80.8n)
.model register  d_dff(clk_delay=0.1n set_delay=0.1n reset_delay=0.1n ic=0)
.model drive     dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)

* Input source, a few LSB inside each end from the taps
bvin SOURCE VSS v = v(VH) - {near} + (v(VL) - v(VH) + 2*{near})*v(SELECT)/{vdd}
rin  SOURCE VIN 10k
cin  VIN    VSS 2p

.ic v(VSAW)=1.03
.tran 1n 6.2u

.control
set num_threads=1
run
let half = @vdd[dc]/2

* High end, second whole ramp
meas tran held_high when v(PHI2)=$&half fall=2
meas tran input_high when v(CMP)=$&half rise=1 td=$&held_high
meas tran saw_input_high find v(VSAW) at=$&input_high
meas tran vin_high find v(VIN) at=$&input_high
let before_high = input_high - 100e-9
meas tran saw_before_high find v(VSAW) at=$&before_high
meas tran edge_high when v(WIN_H)=$&half rise=1 td=$&held_high
meas tran window_high_v find v(VSAW) at=$&edge_high
meas tran tap_high_v find v(VH) at=$&edge_high

* Low end, third whole ramp
meas tran held_low when v(PHI2)=$&half fall=3
meas tran input_low when v(CMP)=$&half rise=1 td=$&held_low
meas tran saw_input_low find v(VSAW) at=$&input_low
meas tran vin_low find v(VIN) at=$&input_low
let before_low = input_low - 100e-9
meas tran saw_before_low find v(VSAW) at=$&before_low
meas tran edge_low when v(WIN_L)=$&half rise=1 td=$&held_low
meas tran window_low_v find v(VSAW) at=$&edge_low
meas tran tap_low_v find v(VL) at=$&edge_low

* Each end is the window edge less the input comparator's lag there
let lag_low_mv = (saw_input_low - vin_low)*1e3
let lag_high_mv = (saw_input_high - vin_high)*1e3
let slope_low_v_per_us = (saw_input_low - saw_before_low)*10
let slope_high_v_per_us = (saw_input_high - saw_before_high)*10
let bottom_v = window_low_v - lag_low_mv/1e3
let top_v = window_high_v - lag_high_mv/1e3
print bottom_v top_v
print lag_low_mv lag_high_mv tap_low_v tap_high_v window_low_v window_high_v
print slope_low_v_per_us slope_high_v_per_us
.endc

.end
