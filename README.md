# Madix

Madix is the I-path down-conversion mixer of a direct-conversion MB-OFDM ultra-wideband receiver, on SKY130 at 1.8 V (1.62 to 1.98 V, -40 to 85 C). It takes the LNA's differential output at 3,432, 3,960 and 4,488 MHz and delivers baseband from 20 to 264 MHz into 2 pF and 10 kohm differential.

The mixer is a double-balanced nfet_01v8 switching quad with a resistive current source. Each source node of the quad goes to ground through a res_high_po tail resistor and takes RF through a MIM coupling capacitor, so the input sees the tail in parallel with 1/(gm + gmb) of the conducting switches. That gives a broadband 50 ohm match on each side with no matching network and no transconductor. The LO is AC-coupled into the quad gates, which are biased from a diode-connected replica of one half, so the tail current follows the constant-gm bias.

```
 LO_P,LO_N ─┤C├─► lo_buffer (CML) ─► cml_p,cml_n ─┤C_lo├─► quad gates, biased to vgb through R_gb
                                                                │
 RF_P ─┤Cc├─► sa ─┐                              ┌─ R_L ─ VDD   │
                  ├─ mixer_core: quad M1..M4 ────┤ ifc_p,ifc_n ─► if_buffer (source followers) ─► IF_P,IF_N
 RF_N ─┤Cc├─► sb ─┘   R_tail from sa, sb to VSS  └─ R_L ─ VDD

 bias (constant-gm, start-up) ─► gate-bias replica ─► vgb       ─► nbias ─► lo_buffer, if_buffer
 EN,TEST,TSEL ─► test_ctrl ─► awake ─► bias, lo_buffer (power-down)
                          ─► hold, selects ─► test_mux ─► TPAD
```

EN powers the mixer down when low or floating: the bias block holds its mirrors and the quad's gate bias off, the LO buffer holds its tail off with the pair's gates at VDD, and the test controller keeps every select off. A hop between MB-OFDM channels settles within the guard interval.

The blocks are hand-written SPICE subcircuits in `cells/`, one a file, joined in `cells/madix.spice` with estimated wire loads on the routes between them. Every analog block is drawn by its own script in `layout/` (mixer_core and lo_pair by `layout/core.py`, then `lo_buffer.py`, `if_buffer.py`, `bias.py` and `test_mux.py`, sharing the device helpers of `layout/devices.py`) and simulated everywhere as its extracted netlist. The test controller is the routed netlist of the stock OpenROAD flow. The benches are plain ngspice decks in `benches/`, and their measurements are the Python package `madix/`. The datasheet is `doc/datasheet.rst`, the review findings are in `doc/design_review.rst` and the failures met on the way are in `doc/design_notes.rst`.

## Results

Every figure below comes from the whole `.ci/run` in a fresh clone of commit 39a9995, which ran `signoff run` on signoff/core.toml and signoff/madix.toml with every analog block drawn and simulated from its extraction. The worst value over the corners is given, at the corner named. Rows with 16 samples are taken under mismatch at the typical corner. "Extracted" means the six analog blocks as extracted netlists (capacitance only, fingers merged, shorted dummies left out) with estimated wire loads only on the routes between blocks and the test controller as its routed netlist. Both configurations simulate the same merged extractions. "Model" means the Verilog-A model with its parameters fitted at that corner or sample to the extracted circuit. Gain is read over 250 ns from 40 ns after the LO starts. The spectrum takes a four-point cubic through the simulator's own points, which reads the gain within 0.01 dB at maximum steps of 5, 10 and 20 ps (the design notes, Linear resampling of the spectrum). The gain bench runs at 5 ps and match at 3 ps. Hop, isolation, power-down, current and the model bench's transistor runs take 10 ps, test mode 15 ps, and channels, ripple and the start-up and wake-up windows 20 ps. Both configurations ended SIGNOFF PASS: core 7 of 7 rows and 2 of 2 faults, madix 33 of 33 rows and 4 of 4 faults. The faults check caught tail_unit_wrong_side (LVS) and swapped_hold_gate (lo_gate_swing 0.0093 V at ff_cold, every channel and corner outside its window) in the core configuration, and sink_reference_size (the model's iip3 -12.97 dBm at ss_cold), select_without_test (logic_bench 3,712 failed checks), startup_cut_on_en (powerdown_current 2.91 uA at tt) and nbias_caps_on_kick (wakeup 141.43 dB at ss_cold) in the madix configuration.

| row | limit | figure | where | source | bench |
|---|---|---|---|---|---|
| function_tt (channels 1 to 3, 20 to 264 MHz) | at least 0 dB | 6.13 dB | tt | extracted | channels |
| function | at least 0 dB | 5.55 dB | ss_hot | extracted | channels |
| gain (channel 2) | at least 0 dB | 5.56 dB | ss_hot | extracted | gain |
| return_loss, 3.1 to 4.9 GHz | at least 10 dB | 11.40 dB | ff_cold | extracted | match |
| core_return_loss (core configuration, drawn cells alone) | at least 10 dB | 11.39 dB | ff_cold | extracted | core_match |
| lo_if_isolation | at least 40 dB | 71.4 dB | tt, 16 samples | extracted | isolation |
| supply_current | at most 20 mA | 13.57 mA | tt | extracted | current |
| iip3 (4,060 and 4,080 MHz, LO 3,960 MHz) | at least -10 dBm | 3.71 dBm | ss_cold | model | model |
| supply_rejection | at least 30 dB | 61.9 dB | tt, 16 samples | extracted | ripple |
| test_prediction | at most 1.5 dB | 0.22 dB | ss_cold | extracted | testmode |
| iip2 (stretch) | at least 30 dBm | 50.4 dBm | tt, 16 samples | model | model |
| noise_figure (stretch, estimate from .noise with the switches frozen) | at most 20 dB | 9.00 dB | ss_hot | extracted | noise |
| startup (1 us and 100 us ramps) | at least 0 dB | 5.57 dB | ss_hot | extracted | startup |
| stability (lowest phase margin of every loop) | at least 45 deg | 64.0 deg | ff_cold | extracted | stability |
| model_agreement (channel-2 gain, model less transistors) | at most 1 dB | 0.010 dB | ss_hot | model against extracted | model |
| logic_bench (failed checks, RTL and simulated netlist) | 0 | 0 | tt | RTL, netlist | logic_tb |
| logic_reset (unknown outputs after power-up) | 0 | 0 | tt | RTL, netlist | logic_tb |
| logic_route (violations after detailed routing) | 0 | 0 | tt | routed layout | logic_flow |
| logic_slack_slow (5 % derate) | at least 0 ns | 0.371 ns | slow library, max RC | routed layout | logic_flow |
| logic_slack_fast (5 % derate) | at least 0 ns | 0.135 ns | fast library, min RC | routed layout | logic_flow |
| logic_gate_bench, logic_gate_reset (routed netlist in Icarus) | 0 | 0, 0 | tt | routed netlist | logic_flow |
| gain_fast_hot_low (fast, low resistors, 85 C, 1.62 V) | at least 0 dB | 4.46 dB | ff_cold at 85 C, 1.62 V | extracted | gain |
| return_loss_fast_hot_low | at least 10 dB | 11.99 dB | ff_cold at 85 C, 1.62 V | extracted | match |
| test_prediction_held_out | at most 1.5 dB | 0.45 dB | ff_cold at 85 C, 1.62 V | extracted | testmode |
| test_prediction_typical_temperatures | at most 1.5 dB | 0.17 dB | tt at -40 C | extracted | testmode |
| test_prediction_mismatch | at most 1.5 dB | 0.41 dB | tt, 16 samples | extracted | testmode |
| powerdown_current (EN low, LO running) | at most 1 uA | 0.128 uA | tt | extracted | powerdown |
| powerdown_current_hot | at most 10 uA | 0.698 uA | ff_cold at 85 C | extracted | powerdown |
| sleep_oxide (LO pair, EN low, LO running) | at most 1.98 V | 0.771 V | ss_cold | extracted | powerdown |
| wakeup (gain 1 us after EN rises, against EN high throughout) | at most 0.5 dB | 0.00116 dB | ff_cold | extracted | wakeup |
| en_pulldown (EN high) | at most 20 uA | 14.34 uA | ff_cold | extracted | wakeup |
| if_cm_ripple (IF pins' common mode at fLO and 2 fLO) | at most 15 mV | 8.5 mV | ff_cold | extracted | gain |
| hop_settling (9.47 to 40 ns after a hop between channels 1 and 3) | at most -20 dB | -59.8 dB | ss_cold | extracted | hop |
| lo_rf_isolation | at least 45 dB | 49.4 dB | tt, 16 samples | extracted | isolation |
| rf_if_isolation | at least 46.3 dB | 55.0 dB | tt, 16 samples | extracted | isolation |
| lo_gate_swing (core configuration, lo_buffer with lo_pair, channels 1 to 3) | 0.28 to 0.42 V | 0.326 to 0.398 V | ss_hot, ss_cold | extracted block | lo_drive |
| bias_replica_current (core configuration) | 75 to 170 uA | 86.2 to 124.8 uA | ss_cold, ff_cold | extracted block | bias_currents |
| bias_reference_current (core configuration) | 64 to 145 uA | 73.8 to 105.8 uA | ss_cold, ff_cold | extracted block | bias_currents |
| follower_gain at 264 MHz (core configuration) | at least -2.3 dB | -1.76 dB | ss_hot | extracted block | follower |
| replica_current through the pad gate (core configuration) | 150 to 350 uA | 183.3 to 314.0 uA | ss_cold, ff_cold | extracted block | replica |

Anything not met stands, with its reason, in `signoff/pending`, which CI prints. It holds no row now, and one comment line lists the macros, which are not drawn yet.

## madix_iq

madix_iq is the I/Q down-converter built from two matched madix paths on one pair of RF pins, driven by the quadrature LO of the sub-band generator. Two madix paths on one pair of pins would present 50 ohm differential, so each path of madix_iq runs at twice madix's impedance: mixer_core_iq has six tail units (500 ohm), switches of 24 um in six 4 um fingers, five load units (560 ohm), 4 pF of RF coupling, half the LO coupling and twice the gate-bias resistance. gm R_L and the current density are unchanged, so each path keeps madix's gain and the one vgb serves both cores. Each path has its own LO buffer, LO pair, IF buffer with the drain filter halved (if_buffer_iq) and test mux without pull-downs (test_mux_iq). The bias, the test controller and the pull-downs of EN, TEST, TSEL and QSEL (pulldowns) are shared. Every block is drawn and simulated from its merged extraction, with estimated wire loads on the routes between blocks.

```
              ┌─► mixer_core_iq (I) ◄─ lo_pair ◄─ lo_buffer ◄─ LOI_P,LOI_N
 RF_P,RF_N ───┤        └─► if_buffer_iq ─► IFI_P,IFI_N
              └─► mixer_core_iq (Q, RF and LO both swapped) ◄─ lo_pair ◄─ lo_buffer ◄─ LOQ_N,LOQ_P
                       └─► if_buffer_iq ─► IFQ_P,IFQ_N
 bias ─► vgb, nbias to both paths      EN,TEST,TSEL,QSEL ─► pulldowns, test_ctrl ─► test_mux_iq (I, Q) ─► TPAD
```

| pin | direction | description |
|---|---|---|
| RF_P, RF_N | input | shared RF input, 100 ohm differential for the pair |
| LOI_P, LOI_N, LOQ_P, LOQ_N | input | I and Q LO, each 0 dBm available from 50 ohm a side; the Q LO lags the I LO by 90 degrees |
| IFI_P, IFI_N, IFQ_P, IFQ_N | output | I and Q baseband, each into 2 pF and 10 kohm differential |
| EN, TEST, TSEL, TPAD | as in madix | EN's pull-down is drawn once, so the pin draws at most 14.3 uA |
| QSEL | input | test path, low I and high Q, pulled down inside |
| VDD, VSS | supply | 1.62 to 1.98 V |

The Q path takes both its RF and its LO with swapped polarity, which keeps its output sign and lets the macro mirror the Q path about the axis of the RF pins. For an RF tone at f_LO + f_IF with the Q LO lagging, the IF phase is the RF phase less the LO phase, so the wanted Q output leads I by 90 degrees and the wanted tone sits at -f_IF in I + jQ. A receiver's baseband that forms I - jQ, or takes Q as lagging, receives the image. The phase error is θ = phase(Q) - phase(I) - 90 degrees, and with g the Q-to-I gain ratio the image rejection is IRR = (1 + 2g cos θ + g²)/(1 - 2g cos θ + g²).

Every figure below comes from the whole `.ci/run` in a fresh clone of commit bae84f9 on 8 cores, which ended SIGNOFF PASS on signoff/madix_iq.toml (8 of 8 rows, 1 of 1 fault) as on the other two configurations. Rows are the project's own, not the specification's.

| row | limit | figure | where | bench |
|---|---|---|---|---|
| iq_function (each path, channels 1 to 3, 20 to 264 MHz) | at least 0 dB | 5.40 dB | ss_hot | iq_function |
| iq_return_loss (shared port, 3.1 to 4.9 GHz, both LOs running) | at least 10 dB | 10.70 dB | ff_cold | iq_match |
| iq_image_rejection (tones 20, 60, 140, 200 and 260 MHz above the LO) | at least 30 dB | 46.96 dB | tt, 16 samples | iq_isolation |
| iq_lo_if_isolation (worse path) | at least 40 dB | 72.05 dB | tt, 16 samples | iq_isolation |
| iq_supply_current | at most 24 mA | 23.05 mA | tt | iq_current |
| iq_powerdown_current | at most 2 uA | 0.129 uA | tt | iq_powerdown |
| iq_en_pulldown | at most 20 uA | 14.34 uA | ff_cold | iq_enable |
| iq_test_prediction (each path through QSEL, own constants, no trim) | at most 1.5 dB | 0.37 dB | ss_hot | iq_testmode |
| core_iq_return_loss (core configuration, drawn mixer_core_iq into 200 ohm) | at least 10 dB | 10.90 dB | ff_cold | core_match_iq |

At the corners the two paths are one netlist, so their channel-2 gain imbalance (-0.002 to -0.007 dB) and phase error (0.02 to 0.06 degrees) are printed by iq_function without a limit, and the image rejection is judged on the 16 samples only. The planted fault q_outputs_swapped swaps the Q path's IF outputs and is caught by iq_image_rejection at every sample (-75.8 to -47.1 dB). The shared port's return loss is the thinnest row, 0.70 dB over its limit at ff_cold, so the RF route of a drawn macro must add no more capacitance to each pin than the 45 fF estimated here. The Verilog-A model stays a single path, and a system simulation takes madix_iq as two instances of it on one RF port with twice the input resistance each.

## Use

Two commands do everything on a fresh machine, from the project's root:

| command | what it does |
|---|---|
| `make gain` | the main job: channel-2 conversion gain of the whole circuit at the typical corner, on the extracted core |
| `make check` | the layout and its extraction, the measurement tests, then `signoff run` on every configuration in `signoff/`, then the open items |

`.ci/run` installs the Python packages that the measurements, their tests, the layout scripts and the plot scripts import (numpy, pytest, klayout and matplotlib) and calls `make check`. Other targets:

| target | what it does |
|---|---|
| `make model` | compiles `model/madix.va` with OpenVAF into build/model, which every ngspice run of the madix configuration loads |
| `make layout`, `make extract` | the GDS of the six drawn blocks in build/gds, then Magic's extraction through `signoff extract` on layout/extract.toml, with each transistor's fingers merged and shorted dummies left out, into build/merged |
| `make logic` | the test controller's testbench in Icarus, then the stock OpenROAD flow, which rewrites `cells/test_ctrl.spice` from the routed netlist |
| `make corners BENCH=name` | one bench at the four locked corners |
| `make split` | the start-up split against one run at 10 ps throughout |
| `make crossings` | every block's shortest bench at passive corners against transistor corners |
| `make lo_power` | channel-2 gain with the LO from -3 to +3 dBm at tt and ss_hot, summary in build/lo_power |
| `make mismatch` | isolation, ripple and test mode with 64 mismatch samples at tt, summary in build/mismatch |

The last four run outside CI, and their results are recorded in the datasheet. `python3 -m madix.fit_testmode` refits the test-mode formula and rewrites `madix/testmode_constants.py`. `python3 -m madix.fit_testmode --design madix_iq` fits madix_iq's own constants into `madix/testmode_iq_constants.py`. `python3 doc/plots.py build/signoff/madix` draws the datasheet curves from a finished run, and `python3 layout/picture.py` draws the layout pictures from the GDS.

## Tools

The project needs the sign-off command `signoff`, ngspice 45, OpenVAF, Magic, netgen, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the klayout Python module and the sky130A PDK under `$PDK_ROOT`. `signoff` is the project's sign-off: only a run whose last line is SIGNOFF PASS is signed off.

The whole `.ci/run` in a fresh clone of commit 39a9995, with an empty HOME and `JOBS=4`, passed in 1,032 s (17 minutes) on an 8-core host while a whole `make check` of commit 32faa66 with `JOBS=4` ran beside it. Its ngspice runs summed 3,029 s of analysis time (every "Total analysis time" in build/signoff/), against 7,284 s for the 32faa66 run, which is 0.42 of it. The 32faa66 run took 2,275 s (38 minutes) and ran its last 20 minutes alone on the host, so the ratio errs on the high side. On 2 cores of the same host (`taskset -c 0,1`, so that `nproc` gives 2), the whole `.ci/run` in a fresh clone of commit 6ba1a94, which adds documents to the code of 39a9995, passed in 2,062 s (34 minutes) with 3,469 s of analysis time, while other work ran on the remaining cores. With madix_iq added, the whole `.ci/run` in a fresh clone of commit bae84f9 passed in 2,248 s (37 minutes) with `JOBS=4` beside a whole `make check` of 32faa66 on the same host. It summed 6,686 s of analysis time against 10,143 s, which is 0.66, with madix_iq's own configuration at 1,796 s (0.18). The same commit alone on the 8 cores passed in 1,203 s (20 minutes). The design notes, sections Simulation time, Simulation time, second pass and Simulation time of madix_iq, give each bench's time and readings. Every ngspice run keeps to one thread, so each bench takes one core. The benches print their own CPU time as `cpu_s`, and the model bench (4 corners and 16 samples), ripple (4 corners and 16 samples) and the test-mode bench (23 runs) take the most.
