madix supply ripple rejection at channel 2
.include ../cells/madix.spice
.include common/pins.spice
.include common/lo.spice

.param flo=3.96e9 alo=0.447 arf=4m tdlo=0 tdrf=0
.param testlevel=0 tsellevel=0 tpadforce=0 tpadseries=1e9

* 10 mV, 1 MHz ripple on the supply once the circuit has settled
vdd vdd 0 dc {vdd} sin({vdd} 10m 1e6 100n 0 0)

* one rf tone at 100 MHz if
vrfp srfp 0 dc 0 sin(0 {arf} {flo+100e6} {tdrf} 0 0)
vrfn srfn 0 dc 0 sin(0 {arf} {flo+100e6} {tdrf} 0 180)
rrfp srfp rfp 50
rrfn srfn rfn 50

.control
set num_threads=1
set filetype=binary
save v(ifp) v(ifn) v(rfp) v(rfn)
* 20 ps maximum step: the 1 mhz leak is read exactly, and 25 ps moved a sample's figure by 4.8 db
* (design notes, Simulation time)
tran 20p 1100n 0 20p
write ripple.raw v(ifp) v(ifn) v(rfp) v(rfn)
rusage time
.endc
.end
