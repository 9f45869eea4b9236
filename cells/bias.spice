.subckt bias vgb nbias en en_b vdd vss

* constant-gm core
* xm1 has the replica's device and 4 um fingers at two thirds of its current density, so the quad gm follows 1/r_b
xm1 drain1 ngate vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xm2 drain2 ngate degen vss sky130_fd_pr__nfet_01v8 w=112 l=0.15 nf=28 ad=16.24 as=17.4 pd=120.12 ps=128.7
* the cascodes hold xm1 and xm2 at the same low vds, because dibl at l=0.15 would otherwise
* unbalance the loop. lvt lets them sit under nbias with about 0.25 v left below.
xm1c ngate nbias drain1 vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xm2c pgate nbias drain2 vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
* r_b is two quad tail units in parallel
xrb1 degen vss vss sky130_fd_pr__res_high_po w=1.41 l=11.8
xrb2 degen vss vss sky130_fd_pr__res_high_po w=1.41 l=11.8
* l=2 for supply rejection, 0.5 ua/um for low overdrive
xm3 ngate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=2 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
xm4 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=2 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22

* start-up
* while nbias is low the pull-up drives kick high and xsu3 pulls pgate down. once nbias is up,
* xsu2 holds kick at ground and the pull-up is nearly off, so the circuit draws under 0.2 ua.
* in power-down nbias is held low, so the pull-up is cut at its source and kick is held low, both
* released by the same en_b edge, which then starts the core as a power-up does
xsuen pullup en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsu1 kick nbias pullup vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsuoff kick en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsu2 kick nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsu3 pgate kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* quad replica
* 1.5 x xm3, so 120 ua at tt and 1.44 ma in each quad tail
xmpr vgb pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=2 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54
xrep vgb vgb tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xrt tail vss vss sky130_fd_pr__res_high_po w=1.41 l=11.8
xcg1 vgb vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcg2 vgb vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcg3 vgb vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* nbias reference
xmpn nbias pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=2 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38
xnb nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xcn1 nbias vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcn2 nbias vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* power-down
* pgate at vdd turns every mirror off, and ngate, nbias and vgb are held at vss so that the quad,
* the sinks and the lo buffer's reference carry nothing
xpgoff pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xngoff ngate en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnboff nbias en_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvgoff vgb en_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends bias
