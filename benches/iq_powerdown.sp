madix_iq supply current in power-down with both los running
.include ../cells/madix_iq.spice
.include common/iq_pins.spice
.include common/iq_lo.spice

vdd vdd 0 {vdd}

.param flo=3.96e9 alo=0.447 tdlo=0
.param testlevel=0 tsellevel=0 qsellevel=0 tpadforce=0 tpadseries=1e9
.param enlevel=0

* rf pins terminated, no signal
rrfp rfp 0 50
rrfn rfn 0 50

.control
set num_threads=1
save i(vdd)
* 10 ps maximum step, 25 points a channel-2 lo period
tran 10p 80n 0 10p
meas tran idd avg i(vdd) from=30n to=80n
let idd_ua = -1e6*idd
print idd_ua
rusage time
.endc
.end
