.subckt test_ctrl test tsel hold hold_b sel_rep sel_rep_b sel_cm sel_cm_b vdd vss

* hold follows test, so an unknown tsel never reaches an output in normal mode
x1 test vss vss vdd vdd hold sky130_fd_sc_hd__buf_2
x2 test vss vss vdd vdd hold_b sky130_fd_sc_hd__inv_2
x3 hold_b tsel vss vss vdd vdd sel_rep sky130_fd_sc_hd__nor2_1
x4 sel_rep vss vss vdd vdd sel_rep_b sky130_fd_sc_hd__inv_1
x5 test tsel vss vss vdd vdd sel_cm sky130_fd_sc_hd__and2_1
x6 test tsel vss vss vdd vdd sel_cm_b sky130_fd_sc_hd__nand2_1

.ends test_ctrl
