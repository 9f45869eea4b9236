.subckt madix_iq RF_P RF_N LOI_P LOI_N LOQ_P LOQ_N IFI_P IFI_N IFQ_P IFQ_N EN TEST TSEL QSEL TPAD VDD VSS

* ngspice folds case, so the lo buffer outputs are cml_*_p and cml_*_n to keep them apart from the lo pins,
* and the buffered enable is awake to keep it apart from EN

* i path
xcore_i RF_P RF_N cml_i_p cml_i_n gate_i_p gate_i_n vgb vgb_i_n sa_i sb_i ifc_i_p ifc_i_n VDD VSS mixer_core_iq
xlo_i LOI_P LOI_N lo_gate_i_p lo_gate_i_n lo_tail_i nbias hold hold_b awake awake_b VDD VSS lo_buffer
xpair_i lo_gate_i_p lo_gate_i_n cml_i_p cml_i_n lo_tail_i VDD VSS lo_pair
xif_i ifc_i_p ifc_i_n IFI_P IFI_N nbias VDD VSS if_buffer_iq
xmux_i vgb vgb_i_n gate_i_n ifc_i_p ifc_i_n TPAD hold hold_b sel_rep sel_rep_b sel_cm sel_cm_b VDD VSS test_mux_iq

* q path
* rf and lo both enter with swapped polarity, which keeps the output sign and makes the mirrored macro
* match this netlist
xcore_q RF_N RF_P cml_q_p cml_q_n gate_q_p gate_q_n vgb vgb_q_n sa_q sb_q ifc_q_p ifc_q_n VDD VSS mixer_core_iq
xlo_q LOQ_N LOQ_P lo_gate_q_p lo_gate_q_n lo_tail_q nbias hold hold_b awake awake_b VDD VSS lo_buffer
xpair_q lo_gate_q_p lo_gate_q_n cml_q_p cml_q_n lo_tail_q VDD VSS lo_pair
xif_q ifc_q_p ifc_q_n IFQ_P IFQ_N nbias VDD VSS if_buffer_iq
xmux_q vgb vgb_q_n gate_q_n ifc_q_p ifc_q_n TPAD hold hold_b sel_rep_q sel_rep_q_b sel_cm_q sel_cm_q_b VDD VSS test_mux_iq

* shared
xbias vgb nbias awake awake_b VDD VSS bias
xctrl EN TEST TSEL QSEL awake awake_b hold hold_b sel_rep sel_rep_b sel_cm sel_cm_b sel_rep_q sel_rep_q_b sel_cm_q
+ sel_cm_q_b VDD VSS test_ctrl
xpull EN TEST TSEL QSEL VSS pulldowns

* estimated wire loads of the routes between blocks; the drawn blocks carry their own extraction
* rf pins: madix's 15 fF from the pad to the axis, then a branch of about 15 fF to each core's coupling
* capacitors, 45 fF a pin
cwrfp RF_P VSS 45f
cwrfn RF_N VSS 45f
* lo buffer gate and tail outputs to the pair, as in madix
cwlgip lo_gate_i_p VSS 10f
cwlgin lo_gate_i_n VSS 10f
cwlti lo_tail_i VSS 15f
cwlgqp lo_gate_q_p VSS 10f
cwlgqn lo_gate_q_n VSS 10f
cwltq lo_tail_q VSS 15f
* lo route from each pair to its core's coupling capacitors, as in madix
cwloip cml_i_p VSS 30f
cwloin cml_i_n VSS 30f
cwloqp cml_q_p VSS 30f
cwloqn cml_q_n VSS 30f
* gate_n to the hold switch in each test_mux_iq
cwgin gate_i_n VSS 10f
cwgqn gate_q_n VSS 10f
* core drains to the followers and the sense resistors
cwifcip ifc_i_p VSS 20f
cwifcin ifc_i_n VSS 20f
cwifcqp ifc_q_p VSS 20f
cwifcqn ifc_q_n VSS 20f
* follower outputs to the pins
cwifip IFI_P VSS 20f
cwifin IFI_N VSS 20f
cwifqp IFQ_P VSS 20f
cwifqn IFQ_N VSS 20f
* vgb from the shared bias out to both cores and both test muxes, twice madix's 20 fF
cwvgb vgb VSS 40f

.ends madix_iq
