madix lo to rf, lo to if and rf to if isolation at channel 2
.include ../cells/madix.spice
.include common/pins.spice
.include common/lo.spice

vdd vdd 0 {vdd}

.param flo=3.96e9 alo=0.447 tdlo=0 frf=4.1e9 arf=4m
.param testlevel=0 tsellevel=0 tpadforce=0 tpadseries=1e9

* one rf tone 140 MHz above the lo, two 50 ohm sources in antiphase
vrfp srfp 0 dc 0 sin(0 {arf} {frf} 0 0 0)
vrfn srfn 0 dc 0 sin(0 {arf} {frf} 0 0 180)
rrfp srfp rfp 50
rrfn srfn rfn 50

.control
set num_threads=1
set filetype=binary
save v(lop) v(lon) v(srfp) v(srfn) v(rfp) v(rfn) v(ifp) v(ifn) v(xdut.gate_p) v(xdut.gate_n)
* 10 ps maximum step: at 20 ps rf_if_isolation moved by 0.34 dB (design notes, Time step)
tran 10p 80n 0 10p
write isolation.raw v(lop) v(lon) v(srfp) v(srfn) v(rfp) v(rfn) v(ifp) v(ifn) v(xdut.gate_p) v(xdut.gate_n)
rusage time
.endc
.end
