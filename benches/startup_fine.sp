madix channel-2 gain after a 1 us supply ramp, 10 ps step throughout
.include ../cells/madix.spice
.include common/pins.spice
.include common/lo.spice
.include common/tones.spice

vdd vdd 0 pwl(0 0 {tramp} {vdd})
.param tramp=1u
.param flo=3.96e9 alo=0.447 arf=4m tdlo={tramp+50n} tdrf={tramp+50n}
.param testlevel=0 tsellevel=0 tpadforce=0 tpadseries=1e9

.control
set num_threads=1
set filetype=binary
save v(ifp) v(ifn) v(rfp) v(rfn)
* 10 ps maximum step, 25 points a channel-2 lo period
tran 10p 1.4u 0 10p
write startup_1us.raw v(ifp) v(ifn) v(rfp) v(rfn)
rusage time
.endc
.end
