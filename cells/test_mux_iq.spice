.subckt test_mux_iq vgb vgb_n gate_n ifc_p ifc_n tpad hold hold_b sel_rep sel_rep_b sel_cm sel_cm_b vdd vss

* gate_n bias, passed in normal mode and grounded in hold
* both ends of the gate_n bias resistor sit at vss in hold, so vgb keeps its normal value
xgbn vgb hold_b vgb_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgbp vgb hold vgb_n vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgbg vgb_n hold vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold switch on the lo_n gates
xhold gate_n hold vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail replica, one sixth of a half on vgb, in the quad's 4 um fingers over two tail units
* it is kept to one sixth because at ss_cold a larger replica current drops too much across the pad gate,
* so its drain would sit well below v_cm and read low
xrep rep_d vgb rep_s vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=3.48 as=2.32 pd=25.74 ps=17.16
xrrep1 rep_s vss vss sky130_fd_pr__res_high_po w=1.41 l=11.8
xrrep2 rep_s vss vss sky130_fd_pr__res_high_po w=1.41 l=11.8

* if common-mode sense, eight load units in series on each side, 80 times the load
xsnp1 ifc_p snp1 vss sky130_fd_pr__res_high_po w=1.41 l=11.0
xsnp2 snp1 snp2 vss sky130_fd_pr__res_high_po w=1.41 l=11.0
xsnp3 snp2 snp3 vss sky130_fd_pr__res_high_po w=1.41 l=11.0
xsnp4 snp3 snp4 vss sky130_fd_pr__res_high_po w=1.41 l=11.0
xsnp5 snp4 snp5 vss sky130_fd_pr__res_high_po w=1.41 l=11.0
xsnp6 snp5 snp6 vss sky130_fd_pr__res_high_po w=1.41 l=11.0
xsnp7 snp6 snp7 vss sky130_fd_pr__res_high_po w=1.41 l=11.0
xsnp8 snp7 cm vss sky130_fd_pr__res_high_po w=1.41 l=11.0
xsnn1 ifc_n snn1 vss sky130_fd_pr__res_high_po w=1.41 l=11.0
xsnn2 snn1 snn2 vss sky130_fd_pr__res_high_po w=1.41 l=11.0
xsnn3 snn2 snn3 vss sky130_fd_pr__res_high_po w=1.41 l=11.0
xsnn4 snn3 snn4 vss sky130_fd_pr__res_high_po w=1.41 l=11.0
xsnn5 snn4 snn5 vss sky130_fd_pr__res_high_po w=1.41 l=11.0
xsnn6 snn5 snn6 vss sky130_fd_pr__res_high_po w=1.41 l=11.0
xsnn7 snn6 snn7 vss sky130_fd_pr__res_high_po w=1.41 l=11.0
xsnn8 snn7 cm vss sky130_fd_pr__res_high_po w=1.41 l=11.0

* transmission gates to the pad
xtrn rep_d sel_rep tpad vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtrp rep_d sel_rep_b tpad vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xtcn cm sel_cm tpad vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtcp cm sel_cm_b tpad vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

.ends test_mux_iq
