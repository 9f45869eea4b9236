madix_iq image rejection and lo to if isolation of both paths at channel 2
.include ../cells/madix_iq.spice
.include common/iq_pins.spice
.include common/iq_lo.spice

vdd vdd 0 {vdd}

.param flo=3.96e9 alo=0.447 arf=4m tdlo=0
.param testlevel=0 tsellevel=0 qsellevel=0 tpadforce=0 tpadseries=1e9

* five rf tones at flo plus 20, 60, 140, 200 and 260 MHz, all on the 50 ns window's 20 MHz grid,
* two 50 ohm sources in antiphase
vrfp1 srfp1 0 dc 0 sin(0 {arf} {flo+20e6} 0 0 0)
vrfp2 srfp2 srfp1 dc 0 sin(0 {arf} {flo+60e6} 0 0 72)
vrfp3 srfp3 srfp2 dc 0 sin(0 {arf} {flo+140e6} 0 0 144)
vrfp4 srfp4 srfp3 dc 0 sin(0 {arf} {flo+200e6} 0 0 216)
vrfp5 srfp5 srfp4 dc 0 sin(0 {arf} {flo+260e6} 0 0 288)
rrfp srfp5 rfp 50
vrfn1 srfn1 0 dc 0 sin(0 {arf} {flo+20e6} 0 0 180)
vrfn2 srfn2 srfn1 dc 0 sin(0 {arf} {flo+60e6} 0 0 252)
vrfn3 srfn3 srfn2 dc 0 sin(0 {arf} {flo+140e6} 0 0 324)
vrfn4 srfn4 srfn3 dc 0 sin(0 {arf} {flo+200e6} 0 0 36)
vrfn5 srfn5 srfn4 dc 0 sin(0 {arf} {flo+260e6} 0 0 108)
rrfn srfn5 rfn 50

.control
set num_threads=1
set filetype=binary
save v(loip) v(loin) v(loqp) v(loqn) v(rfp) v(rfn) v(ifip) v(ifin) v(ifqp) v(ifqn)
* 10 ps maximum step, 25 points a channel-2 lo period
tran 10p 150n 0 10p
write iq_isolation.raw v(loip) v(loin) v(loqp) v(loqn) v(rfp) v(rfn) v(ifip) v(ifin) v(ifqp) v(ifqn)
rusage time
.endc
.end
