madix channel-2 gain after en rises with the lo and rf running
.include ../cells/madix.spice
.include common/pins.spice
.include common/lo.spice

vdd vdd 0 {vdd}
.include common/tones.spice

.param flo=3.96e9 alo=0.447 arf=4m tdlo=0 tdrf=0
.param testlevel=0 tsellevel=0 tpadforce=0 tpadseries=1e9
.param enlevel=0 tenable=49n

.control
set num_threads=1
set filetype=binary
save v(ifp) v(ifn) v(rfp) v(rfn) i(ven)
* 10 ps maximum step, 25 points a channel-2 lo period, which reads the gain 0.05 dB above a 5 ps run (design notes, Time step)
tran 10p 1.3u 0 10p
write wakeup.raw v(ifp) v(ifn) v(rfp) v(rfn)
rusage time

* the same window with en high throughout
alterparam enlevel=1
reset
tran 10p 350n 0 10p
write awake.raw v(ifp) v(ifn) v(rfp) v(rfn) i(ven)
rusage time
.endc
.end
