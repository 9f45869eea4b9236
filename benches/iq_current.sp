madix_iq supply current of both paths in normal operation
.include ../cells/madix_iq.spice
.include common/iq_pins.spice
.include common/iq_lo.spice

vdd vdd 0 {vdd}
.include common/tones.spice

.param flo=3.96e9 alo=0.447 arf=4m tdlo=0 tdrf=0
.param testlevel=0 tsellevel=0 qsellevel=0 tpadforce=0 tpadseries=1e9

.control
set num_threads=1
save i(vdd)
* 10 ps maximum step, 25 points a channel-2 lo period
tran 10p 100n 0 10p
meas tran idd avg i(vdd) from=50n to=100n
let idd_ma = -1e3*idd
print idd_ma
rusage time
.endc
.end
