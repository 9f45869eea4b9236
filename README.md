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

The blocks are hand-written SPICE subcircuits in `cells/`, one a file, joined with estimated wire loads in `cells/madix.spice`. The benches are plain ngspice decks in `benches/`, and their measurements are the Python package `madix/`. The datasheet is `doc/datasheet.rst`, the review findings are in `doc/design_review.rst` and the failures met on the way are in `doc/design_notes.rst`.

## Results

Every figure below comes from one whole `signoff run signoff/madix.toml` on the schematic with estimated wire loads (no block is drawn yet). The worst value over the corners is given, at the corner named. Rows with 16 samples are taken under mismatch at the typical corner.

| row | limit | figure | where | bench |
|---|---|---|---|---|
| function_tt (channels 1 to 3, 20 to 264 MHz) | at least 0 dB | 6.21 dB | tt | channels |
| function | at least 0 dB | 4.96 dB | ss_hot | channels |
| gain (channel 2) | at least 0 dB | 5.13 dB | ss_hot | gain |
| return_loss, 3.1 to 4.9 GHz | at least 10 dB | 12.48 dB | ss_hot | match |
| lo_if_isolation | at least 40 dB | 65.4 dB | tt, 16 samples | isolation |
| supply_current | at most 20 mA | 13.53 mA | tt | current |
| supply_rejection | at least 30 dB | 59.7 dB | tt, 16 samples | ripple |
| test_prediction | at most 1.5 dB | 0.42 dB | tt | testmode |
| startup (1 us and 100 us ramps) | at least 0 dB | 5.12 dB | ss_hot | startup |
| noise_figure (stretch, estimate from .noise with the switches frozen) | at most 20 dB | 9.87 dB | ss_hot | noise |
| gain_fast_hot_low (fast, low resistors, 85 C, 1.62 V) | at least 0 dB | 3.86 dB | ff_cold at 85 C, 1.62 V | gain |
| return_loss_fast_hot_low | at least 10 dB | 13.13 dB | ff_cold at 85 C, 1.62 V | match |
| test_prediction_held_out | at most 1.5 dB | 0.55 dB | ff_cold at 85 C, 1.62 V | testmode |
| test_prediction_typical_temperatures | at most 1.5 dB | 0.33 dB | tt at 85 C | testmode |
| iip3, iip2 (stretch), model_agreement | | not built | | model |
| logic rows | | not built | | logic_tb, logic_flow |

What is not met or not built yet is listed, with its reason, in `signoff/pending`, which CI prints.

## Use

Two commands do everything on a fresh machine, from the project's root:

| command | what it does |
|---|---|
| `make gain` | the main job: channel-2 conversion gain of the whole circuit at the typical corner |
| `make check` | the measurement tests, then `signoff run` on every configuration in `signoff/`, then the open items |

`.ci/run` installs the Python packages that the measurements import (numpy and pytest) and calls `make check`. Other targets: `make corners BENCH=name` runs one bench at the four locked corners, `make split` runs the start-up split against one run at 5 ps throughout, `make crossings` runs the gain, match and testmode benches at passive corners against transistor corners (outside CI), and `python3 -m madix.fit_testmode` refits the test-mode formula and rewrites `madix/testmode_constants.py`.

## Tools

The project needs the sign-off command `signoff`, ngspice 45 and the sky130A PDK under `$PDK_ROOT`. `signoff` is the project's sign-off: only a run whose last line is SIGNOFF PASS is signed off. While the model, the logic and the drawn core are missing, the verdict is SIGNOFF OPEN, because the rows that wait for them stand in `signoff/pending`. Such a run is not signed off.

A whole `signoff run signoff/madix.toml -j 8` took 990 s (16.5 minutes) on this machine's 8 cores, with the planted fault included. The benches print their own CPU time as `cpu_s`.
