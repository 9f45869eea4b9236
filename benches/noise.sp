madix double-sideband noise figure estimate with the switches frozen
vdd vdd 0 {vdd}

xbias vgb nbias vdd 0 vdd 0 bias
xcore rfp rfn lop lon gate_p gate_n vgb vgb sa sb ifc_p ifc_n vdd 0 mixer_core
xif ifc_p ifc_n ifp ifn nbias vdd 0 if_buffer

* lo buffer outputs at their idle level
vlop lop 0 {vdd-0.3}
vlon lon 0 {vdd-0.3}

* frozen lo, one switch of each pair on at the running gate swing
.param afrozen=0.3
bgp gate_p 0 v=v(vgb)+{afrozen}
bgn gate_n 0 v=v(vgb)-{afrozen}

* noiseless 100 ohm differential source and if load, so that only the mixer's own noise is referred to the input
vrf srfp 0 dc 0 ac 1
rrfp srfp rfp 50 noisy=0
rrfn rfn 0 50 noisy=0
cif ifp ifn 2p
rif ifp ifn 10k noisy=0

.control
set num_threads=1
* taken at the rf frequencies of the 20 to 264 MHz band, where the coupling capacitors pass the signal as in the running mixer
noise v(ifp,ifn) vrf lin 5 3.98e9 4.224e9
setplot noise1
let added = inoise_spectrum^2/(4*1.380649e-23*290*100)
let nf_frozen = 10*log10(1 + added)
let nf_frozen_db = vecmax(nf_frozen)
* an ideal commutator passes white noise unchanged and the signal at 2/pi of each sideband, so the dsb figure is pi^2/8 above the frozen one
let nf_dsb_db = nf_frozen_db + 10*log10(pi^2/8)
print nf_frozen_db nf_dsb_db
rusage time
.endc
.end
