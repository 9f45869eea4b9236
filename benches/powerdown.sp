madix supply current and lo pair oxide voltage in power-down with the lo running
.include ../cells/madix.spice
.include common/pins.spice
.include common/lo.spice

vdd vdd 0 {vdd}

.param flo=3.96e9 alo=0.447 tdlo=0
.param testlevel=0 tsellevel=0 tpadforce=0 tpadseries=1e9
.param enlevel=0

* rf pins terminated, no signal
rrfp rfp 0 50
rrfn rfn 0 50

.control
set num_threads=1
set filetype=binary
save i(vdd) v(vdd) v(ifp) v(ifn) v(xdut.lo_gate_p) v(xdut.lo_gate_n) v(xdut.cml_p) v(xdut.cml_n) v(xdut.lo_tail)
* 10 ps maximum step, 25 points a channel-2 lo period
tran 10p 80n 0 10p
write powerdown.raw i(vdd) v(vdd) v(ifp) v(ifn) v(xdut.lo_gate_p) v(xdut.lo_gate_n) v(xdut.cml_p) v(xdut.cml_n) v(xdut.lo_tail)
rusage time
.endc
.end
