madix conversion gain over channels 1 to 3
.include ../cells/madix.spice
.include common/pins.spice
.include common/lo.spice

vdd vdd 0 {vdd}
.include common/tones.spice

.param chan=2
.param flo={chan==1 ? 3.432e9 : chan==2 ? 3.96e9 : 4.488e9}
.param alo=0.447 arf=4m tdlo=0 tdrf=0
.param testlevel=0 tsellevel=0 tpadforce=0 tpadseries=1e9

.control
set num_threads=1
set filetype=binary
save v(ifp) v(ifn) v(rfp) v(rfn) v(xdut.gate_p) v(xdut.gate_n)
foreach ch 1 2 3
  alterparam chan=$ch
  reset
  * 20 ps maximum step, which reads the gain within 0.012 dB of 10 ps (design notes, Time step)
  tran 20p 290n 0 20p
  write channels_ch{$ch}.raw v(ifp) v(ifn) v(rfp) v(rfn) v(xdut.gate_p) v(xdut.gate_n)
end
rusage time
.endc
.end
