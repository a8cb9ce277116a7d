stability: loop gain of the bias, OTA, follower and R_B
* ----------------------------------------------------------------------
* stability.sp: loop gain of the bias, OTA, follower and R_B
* ----------------------------------------------------------------------

.param vdd = 1.8

* The loop is broken between the follower's source RB and the OTA's
* sense input RS. The inductor closes it at DC, so the operating point
* is the loop's own, and the capacitor injects the test signal at RS.
vdd VDD 0 {vdd}
vss VSS 0 0
vref VREF VSS 1.2
vpd PD VSS 0
xladder VDD LT VAZ VR VH VL RB VSS threshold_ladder
xswitch PD LT VREF ladder_switch
xbias VL RS RB PD VBP ICB ITR ITL ITH ITI VDD VSS bias
lbreak RB RS 1g
cinject RS INJECT 1
vinject INJECT VSS dc 0 ac 1

* Each bias output ends at its load's diode level
vcb ICB VSS 0.7
vtr ITR VSS 0.6
vtl ITL VSS 0.6
vth ITH VSS 0.6
vti ITI VSS 0.6

.control
set num_threads=1
ac dec 40 1k 1g
let gain = -v(RB)/v(RS)
let gain_db = db(gain)
let phase = 180/pi*cph(gain)
meas ac dc_gain_db find gain_db at=1k
meas ac unity_hz when gain_db=0 fall=1
meas ac unity_phase find phase at=unity_hz
let unity_mhz = unity_hz/1e6
let phase_margin_deg = 180 + unity_phase
print dc_gain_db unity_mhz phase_margin_deg
.endc

.end
