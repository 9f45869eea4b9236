.subckt mixer_core rf_p rf_n lo_p lo_n gate_p gate_n vgb vgb_n sa sb ifc_p ifc_n vdd vss

* rf coupling, bottom plate on the pin side so that its parasitic stays off the source node
* four 32 um squares make the 8 pF, about 20 ohm at 1 GHz against the 50 ohm match
xccp1 sa rf_p sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xccp2 sa rf_p sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xccp3 sa rf_p sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xccp4 sa rf_p sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xccn1 sb rf_n sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xccn2 sb rf_n sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xccn3 sb rf_n sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xccn4 sb rf_n sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* tails, twelve 3 kohm units in parallel, the same unit as the replica tail in bias
xrtp1 sa vss vss sky130_fd_pr__res_high_po w=1.41 l=11.8
xrtp2 sa vss vss sky130_fd_pr__res_high_po w=1.41 l=11.8
xrtp3 sa vss vss sky130_fd_pr__res_high_po w=1.41 l=11.8
xrtp4 sa vss vss sky130_fd_pr__res_high_po w=1.41 l=11.8
xrtp5 sa vss vss sky130_fd_pr__res_high_po w=1.41 l=11.8
xrtp6 sa vss vss sky130_fd_pr__res_high_po w=1.41 l=11.8
xrtp7 sa vss vss sky130_fd_pr__res_high_po w=1.41 l=11.8
xrtp8 sa vss vss sky130_fd_pr__res_high_po w=1.41 l=11.8
xrtp9 sa vss vss sky130_fd_pr__res_high_po w=1.41 l=11.8
xrtp10 sa vss vss sky130_fd_pr__res_high_po w=1.41 l=11.8
xrtp11 sa vss vss sky130_fd_pr__res_high_po w=1.41 l=11.8
xrtp12 sa vss vss sky130_fd_pr__res_high_po w=1.41 l=11.8
xrtn1 sb vss vss sky130_fd_pr__res_high_po w=1.41 l=11.8
xrtn2 sb vss vss sky130_fd_pr__res_high_po w=1.41 l=11.8
xrtn3 sb vss vss sky130_fd_pr__res_high_po w=1.41 l=11.8
xrtn4 sb vss vss sky130_fd_pr__res_high_po w=1.41 l=11.8
xrtn5 sb vss vss sky130_fd_pr__res_high_po w=1.41 l=11.8
xrtn6 sb vss vss sky130_fd_pr__res_high_po w=1.41 l=11.8
xrtn7 sb vss vss sky130_fd_pr__res_high_po w=1.41 l=11.8
xrtn8 sb vss vss sky130_fd_pr__res_high_po w=1.41 l=11.8
xrtn9 sb vss vss sky130_fd_pr__res_high_po w=1.41 l=11.8
xrtn10 sb vss vss sky130_fd_pr__res_high_po w=1.41 l=11.8
xrtn11 sb vss vss sky130_fd_pr__res_high_po w=1.41 l=11.8
xrtn12 sb vss vss sky130_fd_pr__res_high_po w=1.41 l=11.8

* switching quad, 4 um fingers as in the replica, drains on the outer strips to keep the source node small
* 48 um with 2 mA running gives gm + gmb near 15 mS, which with the 250 ohm tail makes the 50 ohm match
xm1 ifc_p gate_p sa vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12 ad=8.12 as=6.96 pd=60.06 ps=51.48
xm2 ifc_n gate_n sa vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12 ad=8.12 as=6.96 pd=60.06 ps=51.48
xm3 ifc_n gate_p sb vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12 ad=8.12 as=6.96 pd=60.06 ps=51.48
xm4 ifc_p gate_n sb vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12 ad=8.12 as=6.96 pd=60.06 ps=51.48

* loads, ten 2.8 kohm units in parallel
xrlp1 vdd ifc_p vss sky130_fd_pr__res_high_po w=1.41 l=11.0
xrlp2 vdd ifc_p vss sky130_fd_pr__res_high_po w=1.41 l=11.0
xrlp3 vdd ifc_p vss sky130_fd_pr__res_high_po w=1.41 l=11.0
xrlp4 vdd ifc_p vss sky130_fd_pr__res_high_po w=1.41 l=11.0
xrlp5 vdd ifc_p vss sky130_fd_pr__res_high_po w=1.41 l=11.0
xrlp6 vdd ifc_p vss sky130_fd_pr__res_high_po w=1.41 l=11.0
xrlp7 vdd ifc_p vss sky130_fd_pr__res_high_po w=1.41 l=11.0
xrlp8 vdd ifc_p vss sky130_fd_pr__res_high_po w=1.41 l=11.0
xrlp9 vdd ifc_p vss sky130_fd_pr__res_high_po w=1.41 l=11.0
xrlp10 vdd ifc_p vss sky130_fd_pr__res_high_po w=1.41 l=11.0
xrln1 vdd ifc_n vss sky130_fd_pr__res_high_po w=1.41 l=11.0
xrln2 vdd ifc_n vss sky130_fd_pr__res_high_po w=1.41 l=11.0
xrln3 vdd ifc_n vss sky130_fd_pr__res_high_po w=1.41 l=11.0
xrln4 vdd ifc_n vss sky130_fd_pr__res_high_po w=1.41 l=11.0
xrln5 vdd ifc_n vss sky130_fd_pr__res_high_po w=1.41 l=11.0
xrln6 vdd ifc_n vss sky130_fd_pr__res_high_po w=1.41 l=11.0
xrln7 vdd ifc_n vss sky130_fd_pr__res_high_po w=1.41 l=11.0
xrln8 vdd ifc_n vss sky130_fd_pr__res_high_po w=1.41 l=11.0
xrln9 vdd ifc_n vss sky130_fd_pr__res_high_po w=1.41 l=11.0
xrln10 vdd ifc_n vss sky130_fd_pr__res_high_po w=1.41 l=11.0

* lo coupling, bottom plate on the driven lo_p and lo_n side
xclop gate_p lo_p sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xclon gate_n lo_n sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* gate bias, 15 kohm with 1 pF puts the high-pass corner near 11 MHz
* gate_n takes its bias through vgb_n, which test_mux grounds in hold
xrgbp vgb gate_p vss sky130_fd_pr__res_high_po w=0.35 l=14.1
xrgbn vgb_n gate_n vss sky130_fd_pr__res_high_po w=0.35 l=14.1

.ends mixer_core
