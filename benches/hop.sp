madix if settling after an lo hop between channels 1 and 3
.include ../cells/madix.spice
.include common/pins.spice

vdd vdd 0 {vdd}

.param chan_from=1 chan_to=3 thop=100n
.param flo_from={chan_from==1 ? 3.432e9 : 4.488e9}
.param flo_to={chan_to==1 ? 3.432e9 : 4.488e9}
.param alo=0.447 arf=4m fif=136e6
.param testlevel=0 tsellevel=0 tpadforce=0 tpadseries=1e9

* lo and an rf tone fif above it, switched together at thop. Every phase is counted from thop, so each
* source crosses zero there and no source steps, and a run that stays on one channel has the same phase.
blop slop 0 v={alo}*sin({2*pi}*(time < {thop} ? {flo_from} : {flo_to})*(time-{thop}))
blon slon 0 v=-v(slop)
rlop slop lop 50
rlon slon lon 50

brfp srfp 0 v={arf}*sin({2*pi}*(time < {thop} ? {flo_from+fif} : {flo_to+fif})*(time-{thop}))
brfn srfn 0 v=-v(srfp)
rrfp srfp rfp 50
rrfn srfn rfn 50

.control
set num_threads=1
set filetype=binary
save v(ifp) v(ifn)

* hops
alterparam chan_from=1
alterparam chan_to=3
reset
* 10 ps maximum step: at 20 ps the step's own error reads the settling 19 dB worse (design notes, Time step)
tran 10p 140n 0 10p
write hop_1to3.raw v(ifp) v(ifn)
rusage time

alterparam chan_from=3
alterparam chan_to=1
reset
tran 10p 140n 0 10p
write hop_3to1.raw v(ifp) v(ifn)
rusage time

* steady on the final channel, same phase
alterparam chan_from=3
alterparam chan_to=3
reset
tran 10p 140n 0 10p
write steady_ch3.raw v(ifp) v(ifn)
rusage time

alterparam chan_from=1
alterparam chan_to=1
reset
tran 10p 140n 0 10p
write steady_ch1.raw v(ifp) v(ifn)
rusage time
.endc
.end
