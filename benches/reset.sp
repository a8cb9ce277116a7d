reset: one discharge of C_SAW by the reset pulse
* ----------------------------------------------------------------------
* reset.sp: reset pulse width against the discharge of C_SAW
* ----------------------------------------------------------------------

.param vdd = 1.8

* Supplies
vdd VDD 0 {vdd}
vss VSS 0 0

* Bias, the 5 uA reference drawn out of the diode group R
iref VBP VSS 5u
xbias VBP VSS VSS VSS VSS VSS VSS VDD bias_mirror

* Chain and C_SAW
xdut IN VBP SAW_RE SAW VDD VSS reset_delay
xcap SAW VSS saw_cap

* Short comparator pulse, the narrowest that the loop gives
vin IN VSS pulse(0 {vdd} 10n 0.1n 0.1n 2n 1)

* The ramp stops at V_SAW_R, 22 of the 24 ladder units under VREF.
.ic v(SAW)=1.1
.tran 0.02n 150n

.control
run
meas tran edge_rise when v(SAW_RE)={vdd/2} rise=1
meas tran edge_fall when v(SAW_RE)={vdd/2} fall=1
meas tran input_fall when v(IN)={vdd/2} fall=1
meas tran stage_rise when v(xdut.n1)={vdd/2} rise=1
meas tran saw_end find v(SAW) at=edge_fall
meas tran saw_low when v(SAW)={1.1*exp(-5)} fall=1
let pulse_ns = (edge_fall - edge_rise)*1e9
let stage_ns = (stage_rise - input_fall)*1e9
let bottom_mv = saw_end*1e3
let five_tau_ns = (saw_low - edge_rise)*1e9
let pulse_over_5tau = pulse_ns/five_tau_ns
print pulse_ns stage_ns bottom_mv five_tau_ns pulse_over_5tau
.endc

.end
