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

Every figure below comes from the whole `.ci/run` in a fresh clone of commit a95d2fe, which ran `signoff run` on signoff/core.toml and signoff/madix.toml. The worst value over the corners is given, at the corner named. Rows with 16 samples are taken under mismatch at the typical corner. "Extracted core" means mixer_core and lo_pair as extracted netlists (capacitance only, fingers merged) with the other blocks as schematics and estimated wire loads. signoff's values table marks these whole-circuit rows "schematic", while its notes list the five schematic blocks as simulated with no layout and its netlists folder holds the project's extracted netlists of the two drawn cells. "Model" means the Verilog-A model with its parameters fitted at that corner or sample to the extracted-core circuit. That run exited 0 and both configurations ended SIGNOFF PASS, so commit a95d2fe is signed off. The commits after it change only the documents, the plots and the sharing of one test helper. The same run caught its five planted faults: in the core configuration tail_unit_wrong_side (one tail resistor unit wired to the other side's bus, caught by LVS), and in the madix configuration select_without_test (logic_bench 3,712 failed checks), startup_cut_on_en (powerdown_current 2.88 uA at tt), swapped_hold_gate (gain -15.19 dB at ss_hot) and sink_reference_size (the model's iip3 -12.91 dBm at ss_cold).

| row | limit | figure | where | source | bench |
|---|---|---|---|---|---|
| function_tt (channels 1 to 3, 20 to 264 MHz) | at least 0 dB | 6.22 dB | tt | extracted core | channels |
| function | at least 0 dB | 5.70 dB | ss_hot | extracted core | channels |
| gain (channel 2) | at least 0 dB | 5.72 dB | ss_hot | extracted core | gain |
| return_loss, 3.1 to 4.9 GHz | at least 10 dB | 11.45 dB | ff_cold | extracted core | match |
| core_return_loss (core configuration, drawn cells alone) | at least 10 dB | 11.43 dB | ff_cold | extracted core alone | core_match |
| lo_if_isolation | at least 40 dB | 76.0 dB | tt, 16 samples | extracted core | isolation |
| supply_current | at most 20 mA | 13.57 mA | tt | extracted core | current |
| iip3 (4,060 and 4,080 MHz, LO 3,960 MHz) | at least -10 dBm | 3.62 dBm | ss_cold | model | model |
| supply_rejection | at least 30 dB | 62.0 dB | tt, 16 samples | extracted core | ripple |
| test_prediction | at most 1.5 dB | 0.21 dB | ff_cold | extracted core | testmode |
| iip2 (stretch) | at least 30 dBm | 48.8 dBm | tt, 16 samples | model | model |
| noise_figure (stretch, estimate from .noise with the switches frozen) | at most 20 dB | 16.26 dB | ss_hot | extracted core | noise |
| startup (1 us and 100 us ramps) | at least 0 dB | 5.71 dB | ss_hot | extracted core | startup |
| stability (lowest phase margin of every loop) | at least 45 deg | 56.4 deg | ss_cold | extracted core | stability |
| model_agreement (channel-2 gain, model less transistors) | at most 1 dB | 0.021 dB | ss_hot | model against extracted core | model |
| logic_bench (failed checks, RTL and simulated netlist) | 0 | 0 | tt | RTL, netlist | logic_tb |
| logic_reset (unknown outputs after power-up) | 0 | 0 | tt | RTL, netlist | logic_tb |
| logic_route (violations after detailed routing) | 0 | 0 | tt | routed layout | logic_flow |
| logic_slack_slow (5 % derate) | at least 0 ns | 0.409 ns | slow library, max RC | routed layout | logic_flow |
| logic_slack_fast (5 % derate) | at least 0 ns | 0.143 ns | fast library, min RC | routed layout | logic_flow |
| logic_gate_bench, logic_gate_reset (routed netlist in Icarus) | 0 | 0, 0 | tt | routed netlist | logic_flow |
| gain_fast_hot_low (fast, low resistors, 85 C, 1.62 V) | at least 0 dB | 4.53 dB | ff_cold at 85 C, 1.62 V | extracted core | gain |
| return_loss_fast_hot_low | at least 10 dB | 11.97 dB | ff_cold at 85 C, 1.62 V | extracted core | match |
| test_prediction_held_out | at most 1.5 dB | 0.38 dB | ff_cold at 85 C, 1.62 V | extracted core | testmode |
| test_prediction_typical_temperatures | at most 1.5 dB | 0.16 dB | tt at 85 C | extracted core | testmode |
| test_prediction_mismatch | at most 1.5 dB | 0.40 dB | tt, 16 samples | extracted core | testmode |
| powerdown_current (EN low, LO running) | at most 1 uA | 0.097 uA | tt | extracted core | powerdown |
| powerdown_current_hot | at most 10 uA | 0.634 uA | ff_cold at 85 C | extracted core | powerdown |
| sleep_oxide (LO pair, EN low, LO running) | at most 1.98 V | 0.765 V | ss_cold | extracted core | powerdown |
| wakeup (gain 1 us after EN rises, against EN high throughout) | at most 0.5 dB | 0.007 dB | ss_cold | extracted core | wakeup |
| en_pulldown (EN high) | at most 20 uA | 15.38 uA | ff_cold | extracted core | wakeup |
| if_cm_ripple (IF pins' common mode at fLO and 2 fLO) | at most 15 mV | 10.0 mV | ff_cold | extracted core | gain |
| hop_settling (9.47 to 40 ns after a hop between channels 1 and 3) | at most -20 dB | -59.6 dB | ss_hot | extracted core | hop |
| lo_rf_isolation | at least 45 dB | 48.9 dB | tt, 16 samples | extracted core | isolation |
| rf_if_isolation | at least 46.3 dB | 54.6 dB | tt, 16 samples | extracted core | isolation |

Anything not met stands, with its reason, in `signoff/pending`, which CI prints. It holds no row now.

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
| `make layout`, `make extract` | the GDS of the six drawn blocks in build/gds, then Magic's extraction through `signoff extract` with each transistor's fingers merged into build/merged |
| `make logic` | the test controller's testbench in Icarus, then the stock OpenROAD flow, which rewrites `cells/test_ctrl.spice` from the routed netlist |
| `make corners BENCH=name` | one bench at the four locked corners |
| `make split` | the start-up split against one run at 5 ps throughout |
| `make crossings` | every block's shortest bench at passive corners against transistor corners |
| `make lo_power` | channel-2 gain with the LO from -3 to +3 dBm at tt and ss_hot, summary in build/lo_power |
| `make mismatch` | isolation, ripple and test mode with 64 mismatch samples at tt, summary in build/mismatch |

The last four run outside CI, and their results are recorded in the datasheet. `python3 -m madix.fit_testmode` refits the test-mode formula and rewrites `madix/testmode_constants.py`. `python3 doc/plots.py build/signoff/madix` draws the datasheet curves from a finished run, and `python3 layout/picture.py` draws the layout pictures from the GDS.

## Tools

The project needs the sign-off command `signoff`, ngspice 45, OpenVAF, Magic, netgen, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the klayout Python module and the sky130A PDK under `$PDK_ROOT`. `signoff` is the project's sign-off: only a run whose last line is SIGNOFF PASS is signed off.

The whole `.ci/run` in a fresh clone of commit a95d2fe took 4,477 s (75 minutes) on this machine's 8 cores, with the planted faults included, against an aim of 30 minutes. Its madix spec check took 3,893 s and its faults 502 s. The same host ran a gain bench of the commit before the enable about twice as slowly as the host of the run at 1f81d9c (28 minutes), and the rest of the rise comes from the added power-down, wake-up and hop benches and the test controller's cells (doc/design_notes.rst, CI time). The aim is missed. The benches print their own CPU time as `cpu_s`, and ripple (16 samples) and the model bench (20 runs) take the most.
