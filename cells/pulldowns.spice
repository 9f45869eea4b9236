.subckt pulldowns en test tsel qsel vss

* en takes about 140 kohm, so that a driver at 1.98 V with the resistors at their low corner sees at most 17 ua
xpde en vss vss sky130_fd_pr__res_high_po w=0.35 l=150

* about 100 kohm on test, tsel and qsel
xpdt test vss vss sky130_fd_pr__res_high_po w=0.35 l=100
xpds tsel vss vss sky130_fd_pr__res_high_po w=0.35 l=100
xpdq qsel vss vss sky130_fd_pr__res_high_po w=0.35 l=100

.ends pulldowns
