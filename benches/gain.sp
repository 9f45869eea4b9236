madix channel-2 conversion gain with running and held tail current
.include ../cells/madix.spice
.include common/pins.spice

vdd vdd 0 {vdd}
.include common/tones.spice

.param flo=3.96e9 alo=0.447 arf=4m tdlo=0 tdrf=0
.param testlevel=0 tsellevel=0 tpadforce=0 tpadseries=1e9

.control
set filetype=binary
op
let it_dc_ma = 1e3*(@m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8[id])
let vgb_normal_v = v(xdut.vgb)
print it_dc_ma vgb_normal_v

alterparam testlevel=1
reset
op
let it_held_ma = 1e3*(@m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8[id])
let vgb_held_v = v(xdut.vgb)
print it_held_ma vgb_held_v
set held = "$&it_held_ma"

alterparam testlevel=0
reset
save v(ifp) v(ifn) v(rfp) v(rfn) v(xdut.ifc_p) v(xdut.ifc_n) v(xdut.sa) @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8[id]
tran 5p 350n 0 5p
let tail = @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8[id]
meas tran it_run avg tail from=100n to=350n
let it_run_ma = 1e3*it_run
let run_to_held = it_run_ma/$held
meas tran ifc_cm_v avg v(xdut.ifc_p) from=100n to=350n
meas tran source_v avg v(xdut.sa) from=100n to=350n
let vds_v = ifc_cm_v - source_v
print it_run_ma run_to_held vds_v
write gain.raw v(ifp) v(ifn) v(rfp) v(rfn)
rusage time
.endc
.end
