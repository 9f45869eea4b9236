.subckt lo_pair gate_p gate_n lo_p lo_n tail vdd vss

* switching pair
xm_p lo_n gate_p tail vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38
xm_n lo_p gate_n tail vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38

* 150 ohm loads
xrl_p vdd lo_p vss sky130_fd_pr__res_high_po w=5.73 l=1.36
xrl_n vdd lo_n vss sky130_fd_pr__res_high_po w=5.73 l=1.36

.ends lo_pair
