madix_iq differential return loss of the shared rf port with both los at channel 2
.include ../cells/madix_iq.spice
.include common/iq_pins.spice
.include common/iq_lo.spice

vdd vdd 0 {vdd}

.param flo=3.96e9 alo=0.447 tdlo=0 reference_ohm=100
.param testlevel=0 tsellevel=0 qsellevel=0 tpadforce=0 tpadseries=1e9

.include common/return_tones.spice

.control
set num_threads=1
set filetype=binary
save v(srfp) v(srfn) v(rfp) v(rfn)
tran 3p 80n 0 3p
write match.raw v(srfp) v(srfn) v(rfp) v(rfn)
rusage time
.endc
.end
