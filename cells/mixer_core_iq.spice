.subckt mixer_core_iq rf_p rf_n lo_p lo_n gate_p gate_n vgb vgb_n sa sb ifc_p ifc_n vdd vss

* half of mixer_core in conductance, so that the i and q cores on one pair of rf pins present its 50 ohm a side
* rf coupling, two of the core's 32 um squares a side for 4 pF, bottom plate on the pin side
xccp1 sa rf_p sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xccp2 sa rf_p sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xccn1 sb rf_n sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xccn2 sb rf_n sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* tails, six 3 kohm units, 500 ohm
xrtp1 sa vss vss sky130_fd_pr__res_high_po w=1.41 l=11.8
xrtp2 sa vss vss sky130_fd_pr__res_high_po w=1.41 l=11.8
xrtp3 sa vss vss sky130_fd_pr__res_high_po w=1.41 l=11.8
xrtp4 sa vss vss sky130_fd_pr__res_high_po w=1.41 l=11.8
xrtp5 sa vss vss sky130_fd_pr__res_high_po w=1.41 l=11.8
xrtp6 sa vss vss sky130_fd_pr__res_high_po w=1.41 l=11.8
xrtn1 sb vss vss sky130_fd_pr__res_high_po w=1.41 l=11.8
xrtn2 sb vss vss sky130_fd_pr__res_high_po w=1.41 l=11.8
xrtn3 sb vss vss sky130_fd_pr__res_high_po w=1.41 l=11.8
xrtn4 sb vss vss sky130_fd_pr__res_high_po w=1.41 l=11.8
xrtn5 sb vss vss sky130_fd_pr__res_high_po w=1.41 l=11.8
xrtn6 sb vss vss sky130_fd_pr__res_high_po w=1.41 l=11.8

* switching quad, six 4 um fingers each, the replica's current density at half the core's width
xm1 ifc_p gate_p sa vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=4.06 as=3.48 pd=30.03 ps=25.74
xm2 ifc_n gate_n sa vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=4.06 as=3.48 pd=30.03 ps=25.74
xm3 ifc_n gate_p sb vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=4.06 as=3.48 pd=30.03 ps=25.74
xm4 ifc_p gate_n sb vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=4.06 as=3.48 pd=30.03 ps=25.74

* loads, five 2.8 kohm units, 560 ohm, so that gm r_l and the drop across the load stay as in mixer_core
xrlp1 vdd ifc_p vss sky130_fd_pr__res_high_po w=1.41 l=11.0
xrlp2 vdd ifc_p vss sky130_fd_pr__res_high_po w=1.41 l=11.0
xrlp3 vdd ifc_p vss sky130_fd_pr__res_high_po w=1.41 l=11.0
xrlp4 vdd ifc_p vss sky130_fd_pr__res_high_po w=1.41 l=11.0
xrlp5 vdd ifc_p vss sky130_fd_pr__res_high_po w=1.41 l=11.0
xrln1 vdd ifc_n vss sky130_fd_pr__res_high_po w=1.41 l=11.0
xrln2 vdd ifc_n vss sky130_fd_pr__res_high_po w=1.41 l=11.0
xrln3 vdd ifc_n vss sky130_fd_pr__res_high_po w=1.41 l=11.0
xrln4 vdd ifc_n vss sky130_fd_pr__res_high_po w=1.41 l=11.0
xrln5 vdd ifc_n vss sky130_fd_pr__res_high_po w=1.41 l=11.0

* lo coupling, half of mixer_core's 1 pF, bottom plate on the driven side
xclop gate_p lo_p sky130_fd_pr__cap_mim_m3_1 w=15.84 l=15.84
xclon gate_n lo_n sky130_fd_pr__cap_mim_m3_1 w=15.84 l=15.84

* gate bias, two of mixer_core's 15 kohm units in series, so the corner with half the capacitance stays near 11 MHz
xrgbp1 vgb gbp vss sky130_fd_pr__res_high_po w=0.35 l=14.1
xrgbp2 gbp gate_p vss sky130_fd_pr__res_high_po w=0.35 l=14.1
xrgbn1 vgb_n gbn vss sky130_fd_pr__res_high_po w=0.35 l=14.1
xrgbn2 gbn gate_n vss sky130_fd_pr__res_high_po w=0.35 l=14.1

.ends mixer_core_iq
