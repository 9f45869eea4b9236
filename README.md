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
 TEST,TSEL ─► test_ctrl ─► hold, selects ─► test_mux ─► TPAD
```

The blocks are hand-written SPICE subcircuits in `cells/`, one a file, joined with estimated wire loads in `cells/madix.spice`. The quad with its tails, loads and coupling components (mixer_core) and the LO buffer's switching pair (lo_pair) are drawn by `layout/core.py` and simulated everywhere as extracted netlists, and the other blocks stay schematic. The benches are plain ngspice decks in `benches/`, and their measurements are the Python package `madix/`. The datasheet is `doc/datasheet.rst`, the review findings are in `doc/design_review.rst` and the failures met on the way are in `doc/design_notes.rst`.

## Results

Every figure below comes from the whole `.ci/run` in a fresh clone of commit 1f81d9c, which ran `signoff run` on signoff/core.toml and signoff/madix.toml. The worst value over the corners is given, at the corner named. Rows with 16 samples are taken under mismatch at the typical corner. "Extracted core" means mixer_core and lo_pair as extracted netlists (capacitance only, fingers merged) with the other blocks as schematics and estimated wire loads. signoff's values table marks these whole-circuit rows "schematic", while its notes list the five schematic blocks as simulated with no layout and its netlists folder holds the project's extracted netlists of the two drawn cells. "Model" means the Verilog-A model with its parameters fitted at that corner or sample to the extracted-core circuit. That run exited 0, and both configurations ended SIGNOFF PASS, so commit 1f81d9c is signed off; the commit after it changes only the README, the docs and a comment line of signoff/pending. Its figures are the same, to the digits given, as those of the whole runs at 124740f and 79a6fa9, whose cells and layout it keeps and whose bench scripts differ from it only in refactoring. The same run caught its four planted faults: in the core configuration tail_unit_wrong_side (one tail resistor unit wired to the other side's bus, caught by LVS), and in the madix configuration select_without_test (logic_bench 160 failed checks), swapped_hold_gate (gain -14.41 dB at ss_hot) and sink_reference_size (the model's iip3 -12.74 dBm at ss_cold).

| row | limit | figure | where | source | bench |
|---|---|---|---|---|---|
| function_tt (channels 1 to 3, 20 to 264 MHz) | at least 0 dB | 6.63 dB | tt | extracted core | channels |
| function | at least 0 dB | 6.37 dB | ss_hot | extracted core | channels |
| gain (channel 2) | at least 0 dB | 6.41 dB | ss_hot | extracted core | gain |
| return_loss, 3.1 to 4.9 GHz | at least 10 dB | 11.40 dB | ss_hot | extracted core | match |
| core_return_loss (core configuration, drawn cells alone) | at least 10 dB | 11.34 dB | ss_hot | extracted core alone | core_match |
| lo_if_isolation | at least 40 dB | 65.0 dB | tt, 16 samples | extracted core | isolation |
| supply_current | at most 20 mA | 13.55 mA | tt | extracted core | current |
| iip3 (4,060 and 4,080 MHz, LO 3,960 MHz) | at least -10 dBm | 3.40 dBm | ss_cold | model | model |
| supply_rejection | at least 30 dB | 62.2 dB | tt, 16 samples | extracted core | ripple |
| test_prediction | at most 1.5 dB | 0.16 dB | ss_hot | extracted core | testmode |
| iip2 (stretch) | at least 30 dBm | 49.1 dBm | tt, 16 samples | model | model |
| noise_figure (stretch, estimate from .noise with the switches frozen) | at most 20 dB | 11.05 dB | ss_hot | extracted core | noise |
| startup (1 us and 100 us ramps) | at least 0 dB | 6.40 dB | ss_hot | extracted core | startup |
| stability (lowest phase margin of every loop) | at least 45 deg | 56.3 deg | ss_cold | extracted core | stability |
| model_agreement (channel-2 gain, model less transistors) | at most 1 dB | 0.014 dB | ff_cold | model against extracted core | model |
| logic_bench (failed checks, RTL and simulated netlist) | 0 | 0 | tt | RTL, netlist | logic_tb |
| logic_reset (unknown outputs after power-up) | 0 | 0 | tt | RTL, netlist | logic_tb |
| logic_route (violations after detailed routing) | 0 | 0 | tt | routed layout | logic_flow |
| logic_slack_slow (5 % derate) | at least 0 ns | 0.616 ns | slow library, max RC | routed layout | logic_flow |
| logic_slack_fast (5 % derate) | at least 0 ns | 0.212 ns | fast library, min RC | routed layout | logic_flow |
| logic_gate_bench, logic_gate_reset (routed netlist in Icarus) | 0 | 0, 0 | tt | routed netlist | logic_flow |
| gain_fast_hot_low (fast, low resistors, 85 C, 1.62 V) | at least 0 dB | 4.75 dB | ff_cold at 85 C, 1.62 V | extracted core | gain |
| return_loss_fast_hot_low | at least 10 dB | 12.07 dB | ff_cold at 85 C, 1.62 V | extracted core | match |
| test_prediction_held_out | at most 1.5 dB | 0.65 dB | ff_cold at 85 C, 1.62 V | extracted core | testmode |
| test_prediction_typical_temperatures | at most 1.5 dB | 0.15 dB | tt at -40 C | extracted core | testmode |
| test_prediction_mismatch | at most 1.5 dB | 0.25 dB | tt, 16 samples | extracted core | testmode |

Anything not met stands, with its reason, in `signoff/pending`, which CI prints. It holds no row now.

## Use

Two commands do everything on a fresh machine, from the project's root:

| command | what it does |
|---|---|
| `make gain` | the main job: channel-2 conversion gain of the whole circuit at the typical corner, on the extracted core |
| `make check` | the measurement tests, the layout and its extraction, then `signoff run` on every configuration in `signoff/`, then the open items |

`.ci/run` installs the Python packages that the measurements, their tests, the layout script and the plot scripts import (numpy, pytest, klayout and matplotlib) and calls `make check`. Other targets:

| target | what it does |
|---|---|
| `make model` | compiles `model/madix.va` with OpenVAF into build/model, which every ngspice run of the madix configuration loads |
| `make layout`, `make extract` | the GDS of the drawn cells in build/gds, then Magic's extraction through `signoff extract` with each transistor's fingers merged into build/merged |
| `make logic` | the test controller's testbench in Icarus, then the stock OpenROAD flow, which rewrites `cells/test_ctrl.spice` from the routed netlist |
| `make corners BENCH=name` | one bench at the four locked corners |
| `make split` | the start-up split against one run at 5 ps throughout |
| `make crossings` | every block's shortest bench at passive corners against transistor corners |
| `make lo_power` | channel-2 gain with the LO from -3 to +3 dBm at tt and ss_hot, summary in build/lo_power |
| `make mismatch` | isolation, ripple and test mode with 64 mismatch samples at tt, summary in build/mismatch |

The last four run outside CI, and their results are recorded in the datasheet. `python3 -m madix.fit_testmode` refits the test-mode formula and rewrites `madix/testmode_constants.py`. `python3 doc/plots.py build/signoff/madix` draws the datasheet curves from a finished run, and `python3 layout/picture.py` draws the layout pictures from the GDS.

## Tools

The project needs the sign-off command `signoff`, ngspice 45, OpenVAF, Magic, netgen, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the klayout Python module and the sky130A PDK under `$PDK_ROOT`. `signoff` is the project's sign-off: only a run whose last line is SIGNOFF PASS is signed off.

The whole `.ci/run` at commit 1f81d9c took 1,673 s (28 minutes) on this machine's 8 cores, with the planted faults included, against an aim of 30 minutes. Its madix spec check took 1,327 s and its faults 303 s. The longest benches by CPU were ripple (3,692 s over its 16 samples) and model (3,396 s over its 20 runs, 170 s a run). The same cells and layout took 1,563 s (26 minutes) at 124740f and 1,869 s (31 minutes, over the aim) at 79a6fa9, when every bench took about a third more CPU than at 124740f (the model bench 181 s a run), which points to a host that ran slower then. So the aim holds with about two minutes to spare on this host, and a slower day can take it over. The benches print their own CPU time as `cpu_s`.
