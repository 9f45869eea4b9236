madix test-mode readings and the channel-2 gain they predict
.include ../cells/madix.spice
.include common/pins.spice
.include common/lo.spice
.include common/tones.spice

vdd vdd 0 {vdd}

.param flo=3.96e9 alo=0.447 arf=4m tdlo=0 tdrf=0
.param testlevel=1 tsellevel=1 tpadforce=0 tpadseries=1e9

.control
set num_threads=1
set filetype=binary

* common mode first, read by a high-impedance meter
op
let v_cm_v = v(tpad)
print v_cm_v

* replica current with the pad forced to the common mode just read
alterparam tsellevel=0
alterparam tpadforce=$&v_cm_v
alterparam tpadseries=1
reset
op
let i_rep_ua = -1e6*i(vtpad)
print i_rep_ua

* normal mode
alterparam testlevel=0
alterparam tpadforce=0
alterparam tpadseries=1e9
reset
save v(ifp) v(ifn) v(rfp) v(rfn)
* 15 ps maximum step: at 20 ps the gain at ff_cold moved the prediction error by 0.025 dB (design notes, Time step)
tran 15p 290n 0 15p
write testmode.raw v(ifp) v(ifn) v(rfp) v(rfn)
rusage time
.endc
.end
