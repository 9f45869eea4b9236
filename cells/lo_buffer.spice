.subckt lo_buffer lo_in_p lo_in_n gate_p gate_n tail nbias hold hold_b en en_b vdd vss

* input coupling, bottom plates on the pins
xcin_p gate_p lo_in_p sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcin_n gate_n lo_in_n sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xrg_p vb gate_p vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xrg_n vb gate_n vss sky130_fd_pr__res_high_po w=0.69 l=20.1

* tail of lo_pair, 46 times the diode, about 5 mA
xmt tail tail_gate vss vss sky130_fd_pr__nfet_01v8 w=368 l=0.5 nf=92 ad=53.36 as=54.52 pd=394.68 ps=403.26

* hold
* a transmission gate, because an nfet alone has only 0.74 V of gate drive at 1.62 V and -40 C and
* then took microseconds to charge the tail gate after the supply came up
xmsw diode hold_b tail_gate vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmswp diode hold tail_gate vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmoff tail_gate hold vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xctail tail_gate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* reference current v(nbias)/rref
* a plain copy of the nbias current would move the swing by about 30 % over temperature,
* so the tail is set by v(nbias) across a res_high_po and i*r follows v(nbias) alone.
* the lvt pfets keep the loop in range at 1.62 V and -40 C, where pfet_01v8 needs 1.1 V.
xmota ota_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmin_a ota_out nbias ota_tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmin_b ota_mirror ref ota_tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmld_a ota_out ota_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmld_b ota_mirror ota_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcc ota_out vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmpass ref ota_out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 14 kohm, 60 uA at tt
xrref ref vss vss sky130_fd_pr__res_high_po w=1.41 l=59.5

* tail diode, 2 x iref
xmcopy diode ota_out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmdiode diode diode vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* pair gate bias
* a pair finger at the pair current density on 5 kohm, so the tail keeps about 0.3 V
xmrcopy vb ota_out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrep vb vb rep vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrrep rep rep_off vss sky130_fd_pr__res_high_po w=1.41 l=20.47
* opens the replica in power-down, where vb sits at vdd; its 0.1 kohm adds about 6 mV to vb
xrepen rep_off en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcvb vb vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* power-down
* hold is low in power-down, so the tail gate is held off here. vb goes to vdd, not vss, because with
* vb at vss the lo on the pair gates would put about 2.4 v across their oxide against drains at vdd.
xtgoff tail_gate en_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xotaoff ota_out en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvboff vb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends lo_buffer
