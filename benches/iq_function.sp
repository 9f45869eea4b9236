madix_iq conversion gain of both paths over channels 1 to 3
.include ../cells/madix_iq.spice
.include common/iq_pins.spice
.include common/iq_lo.spice

vdd vdd 0 {vdd}
.include common/tones.spice

.param chan=2
.param flo={chan==1 ? 3.432e9 : chan==2 ? 3.96e9 : 4.488e9}
.param alo=0.447 arf=4m tdlo=0 tdrf=0
.param testlevel=0 tsellevel=0 qsellevel=0 tpadforce=0 tpadseries=1e9

.control
set num_threads=1
set filetype=binary
save v(ifip) v(ifin) v(ifqp) v(ifqn) v(rfp) v(rfn)
foreach ch 1 2 3
  alterparam chan=$ch
  reset
  * 20 ps maximum step, which reads the gain 0.015 dB above 10 ps at tt and ss_hot in half the time
  tran 20p 290n 0 20p
  write iq_function_ch{$ch}.raw v(ifip) v(ifin) v(ifqp) v(ifqn) v(rfp) v(rfn)
  * reset clears the analysis time, so each channel's is printed before the next
  rusage time
end
.endc
.end
