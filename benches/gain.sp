madix channel-2 conversion gain with running and held tail current
.include ../cells/madix.spice
.include common/pins.spice
.include common/lo.spice

vdd vdd 0 {vdd}
.include common/tones.spice

.param flo=3.96e9 alo=0.447 arf=4m tdlo=0 tdrf=0
.param testlevel=0 tsellevel=0 tpadforce=0 tpadseries=1e9

* tail current of one half, read as twelve times the current of a copy of the tail unit held at v(sa)
* by a buffer, because the extracted core has no device vectors
esense tsense 0 xdut.sa 0 1
vsense tsense tunit 0
xtunit tunit 0 0 sky130_fd_pr__res_high_po w=1.41 l=11.8
.include common/sink_copy.spice

.control
set num_threads=1
set filetype=binary
op
let it_dc_ma = 12e3*i(vsense)
let vgb_normal_v = v(xdut.vgb)
let sink_vdsat_v = @m.xsink.msky130_fd_pr__nfet_01v8[vdsat]
print it_dc_ma vgb_normal_v sink_vdsat_v
set vdsat = "$&sink_vdsat_v"

alterparam testlevel=1
reset
op
let it_held_ma = 12e3*i(vsense)
let vgb_held_v = v(xdut.vgb)
print it_held_ma vgb_held_v
set held = "$&it_held_ma"

alterparam testlevel=0
reset
save v(ifp) v(ifn) v(rfp) v(rfn) v(xdut.ifc_p) v(xdut.ifc_n) v(xdut.sa) i(vsense)
* 5 ps maximum step: at 10 ps the gain moves by 0.001 dB, but the if pins' common mode at 2 flo reads 3 % low
* (design notes, Time step)
tran 5p 290n 0 5p
meas tran it_run avg i(vsense) from=40n to=290n
let it_run_ma = 12e3*it_run
let run_to_held = it_run_ma/$held
meas tran ifc_cm_v avg v(xdut.ifc_p) from=40n to=290n
meas tran source_v avg v(xdut.sa) from=40n to=290n
let vds_v = ifc_cm_v - source_v
print it_run_ma run_to_held vds_v

* the sinks' sources are on vss, so their drain-source voltage is the output common mode
let if_cm = (v(ifp) + v(ifn))/2
meas tran if_cm_v avg if_cm from=40n to=290n
meas tran if_low_v min v(ifp) from=40n to=290n
let sink_margin_v = if_low_v - $vdsat
print sink_margin_v
write gain.raw v(ifp) v(ifn) v(rfp) v(rfn)
rusage time
.endc
.end
