madix_iq current into the en pull-down with en high
.include ../cells/madix_iq.spice
.include common/iq_pins.spice

vdd vdd 0 {vdd}

.param testlevel=0 tsellevel=0 qsellevel=0 tpadforce=0 tpadseries=1e9

* lo and rf pins terminated, no signal, since the pull-down sees only the enable
rloip loip 0 50
rloin loin 0 50
rloqp loqp 0 50
rloqn loqn 0 50
rrfp rfp 0 50
rrfn rfn 0 50

.control
set num_threads=1
save i(ven)
* a short transient, because an operating point can fail silently; the pull-down settles with the supply
tran 100p 20n 0 100p
meas tran ien avg i(ven) from=10n to=20n
let en_pulldown_ua = -1e6*ien
print en_pulldown_ua
rusage time
.endc
.end
