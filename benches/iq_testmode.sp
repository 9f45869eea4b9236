madix_iq test-mode readings of both paths through qsel and the channel-2 gains they predict
.include ../cells/madix_iq.spice
.include common/iq_pins.spice
.include common/iq_lo.spice
.include common/tones.spice

vdd vdd 0 {vdd}

.param flo=3.96e9 alo=0.447 arf=4m tdlo=0 tdrf=0
.param testlevel=1 tsellevel=1 qsellevel=0 tpadforce=0 tpadseries=1e9

.control
set num_threads=1
set filetype=binary
* reset clears the analysis time, so it is printed after each analysis

* i path: common mode first, read by a high-impedance meter, then the replica current with the pad
* forced to it
op
let v_cm_i_v = v(tpad)
print v_cm_i_v
rusage time

alterparam tsellevel=0
alterparam tpadforce=$&v_cm_i_v
alterparam tpadseries=1
reset
op
let i_rep_i_ua = -1e6*i(vtpad)
print i_rep_i_ua
rusage time

* q path, the same readings with qsel high
alterparam qsellevel=1
alterparam tsellevel=1
alterparam tpadforce=0
alterparam tpadseries=1e9
reset
op
let v_cm_q_v = v(tpad)
print v_cm_q_v
rusage time

alterparam tsellevel=0
alterparam tpadforce=$&v_cm_q_v
alterparam tpadseries=1
reset
op
let i_rep_q_ua = -1e6*i(vtpad)
print i_rep_q_ua
rusage time

* normal mode, both paths' gain from one run
alterparam testlevel=0
alterparam qsellevel=0
alterparam tpadforce=0
alterparam tpadseries=1e9
reset
save v(ifip) v(ifin) v(ifqp) v(ifqn) v(rfp) v(rfn)
* 15 ps maximum step as in the testmode deck
tran 15p 290n 0 15p
write iq_testmode.raw v(ifip) v(ifin) v(ifqp) v(ifqn) v(rfp) v(rfn)
rusage time
.endc
.end
