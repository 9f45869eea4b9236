madix lo to if isolation at channel 2
.include ../cells/madix.spice
.include common/pins.spice

vdd vdd 0 {vdd}

.param flo=3.96e9 alo=0.447 tdlo=0
.param testlevel=0 tsellevel=0 tpadforce=0 tpadseries=1e9

* rf pins terminated, no signal
rrfp rfp 0 50
rrfn rfn 0 50

.control
set filetype=binary
save v(lop) v(lon) v(ifp) v(ifn) v(xdut.gate_p) v(xdut.gate_n)
tran 5p 80n 0 5p
write isolation.raw v(lop) v(lon) v(ifp) v(ifn) v(xdut.gate_p) v(xdut.gate_n)
rusage time
.endc
.end
