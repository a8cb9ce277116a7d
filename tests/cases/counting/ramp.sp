* counting loop case: ideal sawtooth with a resistive ladder
vdd    vdd    0    1.8
rtop   vdd    vh   8k
rmid   vh     vl   8k
rbot   vl     0    2k
isaw   0      vsaw dc 0.606u
csaw   vsaw   0    1p
ssaw   vsaw   0    saw_re 0 swreset
vre    saw_re 0    pulse(0 1.8 50n 2n 2n 40n 2u)
.model swreset sw vt=0.9 vh=0 ron=100 roff=1e12
.ic v(vsaw)=1.1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n 2.2u uic
wrdata ramp.txt v(vsaw) v(vl) v(vh) v(saw_re)
.endc
.end
