.subckt if_buffer ifc_p ifc_n if_p if_n nbias vdd vss

* followers, lvt and 8 uA/um so that the outputs stay above the sinks' vdsat at 1.62 V and 85 C
xsfp vdd ifc_p if_p vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=50 ad=29 as=30.16 pd=214.5 ps=223.08
xsfn vdd ifc_n if_n vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=50 ad=29 as=30.16 pd=214.5 ps=223.08

* sinks, 20 units of the nbias reference for 2 mA a side
xskp if_p nbias vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.2
xskn if_n nbias vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.2

* common-mode filter
* the source nodes follow the higher quad gate, so the core drains carry a common mode at twice the lo
* (60 to 80 mV) that the differential if load does not see. 0.5 pF on each core drain and 2 pF on
* each output take it under 11 mV at every corner and cost about 1 dB at 264 MHz.
xcfp ifc_p vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcfn ifc_n vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcop if_p vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcon if_n vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

.ends if_buffer
