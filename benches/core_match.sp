madix drawn core differential return loss with the lo pair driven at channel 2
.include ../cells/bias.spice
.include ../cells/lo_buffer.spice
.include ../cells/if_buffer.spice

vdd vdd 0 {vdd}
.param flo=3.96e9 alo=0.447 reference_ohm=100

* lo, 0 dBm available from 50 ohm each side, into the schematic input stage and tail of the buffer
vlop slop 0 dc 0 sin(0 {alo} {flo} 0 0 0)
vlon slon 0 dc 0 sin(0 {alo} {flo} 0 0 180)
rlop slop lop 50
rlon slon lon 50
vhold hold 0 0
vhold_b hold_b 0 {vdd}
xlo lop lon pair_gate_p pair_gate_n pair_tail nbias hold hold_b vdd 0 vdd 0 lo_buffer

* drawn cells, with the gate_n bias taken straight from vgb as test_mux passes it in normal mode
xpair pair_gate_p pair_gate_n cml_p cml_n pair_tail vdd 0 lo_pair
xcore rfp rfn cml_p cml_n gate_p gate_n vgb vgb sa sb ifc_p ifc_n vdd 0 mixer_core

* bias and follower load as in the whole circuit
xbias vgb nbias vdd 0 vdd 0 bias
xif ifc_p ifc_n ifp ifn nbias vdd 0 if_buffer
cif ifp ifn 2p
rif ifp ifn 10k

* routes between the two drawn cells and to the pins
cwlop cml_p 0 30f
cwlon cml_n 0 30f
cwrfp rfp 0 15f
cwrfn rfn 0 15f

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
