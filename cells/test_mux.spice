.subckt test_mux vgb vgb_n gate_n ifc_p ifc_n tpad test tsel hold hold_b sel_rep sel_rep_b sel_cm sel_cm_b vdd vss

* input pull-downs, about 100 kohm
xpdt test vss vss sky130_fd_pr__res_high_po w=0.35 l=100
xpds tsel vss vss sky130_fd_pr__res_high_po w=0.35 l=100

* gate_n bias, passed in normal mode and grounded in hold
* both ends of the gate_n bias resistor sit at vss in hold, so vgb keeps its normal value
xgbn vgb hold_b vgb_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgbp vgb hold vgb_n vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgbg vgb_n hold vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold switch on the lo_n gates
xhold gate_n hold vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail replica, one twelfth of a half on vgb
xrep rep_d vgb rep_s vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xrrep rep_s vss vss sky130_fd_pr__res_high_po w=1.41 l=11.8

* if common-mode sense, 40 kohm across the 560 ohm of the loads
xsnp ifc_p cm vss sky130_fd_pr__res_high_po w=0.35 l=19
xsnn ifc_n cm vss sky130_fd_pr__res_high_po w=0.35 l=19

* transmission gates to the pad
xtrn rep_d sel_rep tpad vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtrp rep_d sel_rep_b tpad vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xtcn cm sel_cm tpad vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtcp cm sel_cm_b tpad vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

.ends test_mux
