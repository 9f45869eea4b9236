.subckt madix RF_P RF_N LO_P LO_N IF_P IF_N EN TEST TSEL TPAD VDD VSS

* ngspice folds case, so the lo buffer outputs are cml_p and cml_n to keep them apart from LO_P and LO_N,
* and the buffered enable is awake to keep it apart from EN
xcore RF_P RF_N cml_p cml_n gate_p gate_n vgb vgb_n sa sb ifc_p ifc_n VDD VSS mixer_core
xlo LO_P LO_N lo_gate_p lo_gate_n lo_tail nbias hold hold_b awake awake_b VDD VSS lo_buffer
xpair lo_gate_p lo_gate_n cml_p cml_n lo_tail VDD VSS lo_pair
xif ifc_p ifc_n IF_P IF_N nbias VDD VSS if_buffer
xbias vgb nbias awake awake_b VDD VSS bias
xmux vgb vgb_n gate_n ifc_p ifc_n TPAD EN TEST TSEL hold hold_b sel_rep sel_rep_b sel_cm sel_cm_b VDD VSS test_mux
xctrl EN TEST TSEL VSS awake awake_b hold hold_b sel_rep sel_rep_b sel_cm sel_cm_b sel_rep_q sel_rep_q_b sel_cm_q sel_cm_q_b VDD VSS test_ctrl

* estimated wire loads of the routes between blocks; every analog block carries its own extraction
* rf pins: route from the pads to the coupling capacitors' bottom plates
cwrfp RF_P VSS 15f
cwrfn RF_N VSS 15f
* lo buffer gate and tail outputs to the pair
cwlgp lo_gate_p VSS 10f
cwlgn lo_gate_n VSS 10f
cwlt lo_tail VSS 15f
* lo route from the pair to the core's coupling capacitors
cwlop cml_p VSS 30f
cwlon cml_n VSS 30f
* gate_n to the hold switch in test_mux
cwgn gate_n VSS 10f
* core drains to the followers and the sense resistors
cwifcp ifc_p VSS 20f
cwifcn ifc_n VSS 20f
* follower outputs to the pins
cwifp IF_P VSS 20f
cwifn IF_N VSS 20f
* vgb from the bias to the core's gate-bias resistors and the test mux
cwvgb vgb VSS 20f

.ends madix
