.subckt if_buffer_iq ifc_p ifc_n if_p if_n nbias vdd vss

* followers, lvt and 8 uA/um so that the outputs stay above the sinks' vdsat at 1.62 V and 85 C
xsfp vdd ifc_p if_p vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=50 ad=29 as=30.16 pd=214.5 ps=223.08
xsfn vdd ifc_n if_n vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=50 ad=29 as=30.16 pd=214.5 ps=223.08

* sinks, 20 units of the nbias reference for 2 mA a side
xskp if_p nbias vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.2
xskn if_n nbias vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.2

* common-mode filter
* the drains of mixer_core_iq sit at twice the impedance of mixer_core's, so each takes 0.25 pF in place of
* if_buffer's 0.5 pF, which keeps the pole and the filtering at twice the lo. the 2 pF on each output stays.
xcfp ifc_p vss sky130_fd_pr__cap_mim_m3_1 w=11.3 l=11.3
xcfn ifc_n vss sky130_fd_pr__cap_mim_m3_1 w=11.3 l=11.3
xcop if_p vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcon if_n vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

.ends if_buffer_iq
