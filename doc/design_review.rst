Design review
=============

The plan was reviewed before design work, and a second set of cases was worked later from the plan and the specification alone. A third review took the first cut and the plan for the drawn core. Each row below is a case that held, with its severity, the fix taken and the run that covers it. The figures of the first two tables come from the whole ``signoff run signoff/madix.toml`` of the first cut at commit 9a1e154, on the schematic with estimated wire loads, unless the row names another run. They were not run again on the extracted core, and the datasheet gives the present figures.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 28 24 34

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covering run and result
   * - R1
     - serious
     - Gates fed at DC from the CML made the tail current follow VDD and the threshold (0.9 to 2.3 mA), so the input left the 10 dB window at ss_cold and ff_cold.
     - LO AC-coupled into the gates, which are biased from a diode-connected replica of one half fed by the constant-gm current. At most 150 fF on each source node, Cc of 8 pF.
     - match bench at all four corners: 13.46 dB (tt), 13.21 dB (ss_cold), 12.48 dB (ss_hot), 12.75 dB (ff_cold), worst at 4.9 GHz. At fast transistors, low resistors, 85 C and 1.62 V (row return_loss_fast_hot_low): 13.13 dB. The extracted core is not drawn yet.
   * - R2
     - serious
     - A 100 us ramp at the 5 ps step is about 4,500 s a corner.
     - The ramp runs with LO and RF off at a 1 ns step, and the gain window then runs at 5 ps from every node voltage that the ramp left.
     - startup bench at every corner, 225 to 236 s of CPU a corner. ``make split`` at tt: 6.2357 dB after the 1 us ramp against 6.2357 dB from one run at 5 ps throughout, so the two agree to better than 0.001 dB.
   * - R3
     - serious
     - Channel 3 at ss_cold ended near 0 dB once the Cc divider, follower, IF pole and soft switching were counted.
     - Gain budgeted from the running tail current, with the gate replica holding gm.
     - channels bench at all four corners: worst 4.96 dB (ss_hot). The gain bench prints the running and held tail currents, 1.94 and 1.29 mA at tt (ratio 1.50), 1.54 and 0.93 mA at ss_cold (ratio 1.65).
   * - R4
     - serious
     - A formula with constants set at tt predicted 1.3 to 2.0 dB low at ff_cold.
     - Constants fitted over the four corners at both supply ends and two passive crossings, with temperature and VDD as inputs. No trim.
     - testmode bench at all four corners: at most 0.42 dB (tt). Held-out points, see C3.
   * - R5
     - serious
     - With three samples rows and a six-run model bench the whole run was about 31 minutes on 8 cores.
     - Ripple bench of one 1 us period after 300 ns, model bench limited to 1.2 us of transistor transient.
     - Every bench prints its CPU time (cpu_s). The whole signoff run of the first cut took 16.5 minutes on 8 cores with the planted fault, before the model and logic benches. The model bench keeps to 950 ns of transistor transient a run, and the whole ``.ci/run`` at commit 124740f, with the model, the logic flow and four planted faults, took 26 minutes. The same cells and layout took 31 minutes at commit 79a6fa9, with about a third more CPU a bench, which points to a slower host then, and 28 minutes at commit 1f81d9c; the README gives the split.
   * - R6
     - minor
     - The LO drive was given twice with 3 dB between the two.
     - 0 dBm available from 100 ohm differential, 0.894 V peak differential open circuit.
     - isolation bench prints the LO pin voltage, 0.883 V peak differential at tt.
   * - R7
     - minor
     - The CML pole falls below 6 GHz at ss_hot, so channel 3 reaches the gates at 0.79 of its fundamental.
     - Gate amplitude budgeted within ±20 % over the corners, with a CML tail that tracks 1/R.
     - The LO buffer tail is set by v(nbias) across a res_high_po. The channels bench prints the gate amplitude for each channel at every corner: 0.336 V (ss_hot, channel 3) to 0.393 V (ss_cold, channel 1).
   * - R8
     - minor
     - IIP3 at ff_cold is set by the output swing.
     - The compression sweep that fits a3 stays below the output limit and logs its top level.
     - Model bench at ff_cold in the CI run at commit 1f81d9c (the same figures as at 124740f and 79a6fa9): the sweep tops out at -15 dBm a tone with 0.08 dB of compression and 0.17 V peak differential at the IF, the switches into their loads compress most, the sinks keep 0.47 V and the switches 0.72 V, and the model's IIP3 is 5.65 dBm. The headroom that ends first over the corners is the sinks' at ss_hot (11 mV at -15 dBm).
   * - R9
     - minor
     - The RF pins have no DC path, and the 2 fLO ripple on the source nodes raises the input resistance.
     - Benches use two 50 ohm sources to ground, and the match budget counts the 2 fLO loading.
     - match bench, which runs with the LO at channel 2.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 28 24 34

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covering run and result
   * - C1
     - serious
     - In test mode the hold switch grounded gate_n while its bias resistor still hung from vgb, which pulled vgb down and set the held tail current by R_gb and the threshold.
     - The bias resistor of gate_n goes to its own net vgb_n. test_mux passes vgb to vgb_n through a transmission gate in normal mode and grounds vgb_n in hold, so both ends of that resistor sit at VSS.
     - gain bench: vgb is 1.1949 V in normal mode and in hold at tt, and the two agree within 0.2 uV at every corner.
   * - C2
     - serious
     - Fast transistors, low resistors, 85 C and 1.62 V leave the quad with too little drain-source voltage, a crossing that no locked corner holds.
     - Tail of 250 ohm with 48 um switches and 1.44 mA held current, so the source node sits lower. The crossing is a row of the project's configuration on the gain and match benches.
     - gain bench at ff_cold with 85 C and 1.62 V (row gain_fast_hot_low): 3.86 dB, with 0.536 V across the switches and the core IF common mode at 1.046 V. ``make crossings`` adds slow transistors with low resistors at 85 C and 1.62 V: 2.92 dB with 0.555 V across the switches.
   * - C3
     - serious
     - A formula with as many constants as fitted points passes through every fitted gain and shows no error whatever the readings hold.
     - The formula's terms come from the circuit (gain as gm R_L with I R_L read as VDD minus the common mode, gm/I against temperature and replica density, the supply, and the resistor corner read from the ratio of the two readings). Its five constants are fitted over ten points: the four corners, each also at the other supply end, and two corners with the passives against the transistors. It is judged again at points left out of the fit.
     - A first fit without the resistor term and without passive crossings held the locked corners but missed slow transistors with low resistors at 85 C and 1.62 V by 1.69 dB (``make crossings``). With the present fit, ``python3 -m madix.fit_testmode --check`` gives at most 0.76 dB over eight held-out points, among them slow with low resistors at -40 C, fast with high resistors at 85 C and the slow, low-resistor corner at 1.98 V. Rows test_prediction_held_out (0.55 dB) and test_prediction_typical_temperatures (0.33 dB at 85 C) keep three of them in sign-off.
   * - C4
     - minor
     - Return-loss tones on a 20 MHz grid fall on each other's LO images and on the LO, so a failing match can read as a pass.
     - Tones 60 MHz apart from 3,100 to 4,900 MHz, so no image about the 3,960 MHz LO and no LO harmonic falls on a tone. The 50 ns window stays coherent for every tone.
     - match bench (31 tones).

Third review
------------

The first cut was reviewed again as netlists, waveforms and held-out runs, and the plan for the drawn core was worked by reading alone. The D rows are cases seen in the first cut, and the E rows are faults shown in the plan for the drawn core. Figures marked CI come from the whole run of ``.ci/run`` given in the README, on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 5 9 28 24 34

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covering run and result
   * - D1
     - serious
     - The LO buffer's tail current is set by a loop (amplifier, pass pfet, compensation capacitor) that was shown stable only by a current-pulse run of its block bench.
     - A stability bench breaks every feedback loop of the whole circuit at its operating point with a series voltage and a shunt current probe (Tian's double injection) and prints each loop's margin and unity-gain frequency.
     - stability bench, row stability (CI): lowest margin 56.3 degrees (ss_cold) over the four corners, always on the cascoded diode of the bias core. The LO tail loop keeps at least 67.8 degrees (ff_cold). At the four crossings (``make crossings``) the lowest margin is 57.4 degrees.
   * - D2
     - serious
     - Under mismatch at tt the prediction moved by a sigma of 0.56 dB against 0.013 dB of simulated gain, because the fitted constants weighted the headroom reading about 3.3 times as strongly as gm R_L does.
     - The formula takes 20 log10(VDD - V_cm) with weight one and the replica current at -10 dB a decade, and fits only an offset, a temperature slope and a supply slope. The test replica is one sixth of a half in the quad's 4 um fingers, and the sense resistors are load units.
     - row test_prediction_mismatch, 16 samples at tt (CI): at most 0.25 dB. The fitted points lie within 0.31 dB (``python3 -m madix.fit_testmode``), and six points left out of the fit within 0.65 dB (``--check``). ``make crossings`` ran the 16 samples at each crossing too, at most 0.79 dB (fast transistors with high passives at 85 C).
   * - D3
     - minor
     - The followers' outputs sat at 0.23 V at ss_hot, 13 mV above the sinks' vdsat, and the troughs of the signal took the sinks into triode.
     - Followers of nfet_01v8_lvt, 200/0.15 um. The gain bench prints the output common mode and the sinks' margin to vdsat at the trough of the signal.
     - gain bench (CI): output common mode 0.38 to 0.78 V over the corners, margin at the trough at least 82 mV (ss_hot). At the crossings at least 24 mV (slow transistors, low passives, 85 C, ``make crossings``).
   * - D4
     - minor
     - The crossings ran the gain, match and testmode benches only.
     - ``make crossings`` runs every block's shortest bench (gain, match, testmode, lo_block, bias_block, startup, stability) at the four crossings.
     - ``make crossings``: every row met and every block working, recorded in the datasheet.
   * - E1
     - serious
     - The gain bench read the tail current from device vectors, which the extracted core does not have, so the gain row would have had no figure.
     - The tail current is read as twelve times the current of a copy of the tail unit held at v(sa) by a bench buffer. sa is a port of mixer_core.
     - gain bench on the schematic at tt: 1.456 mA held-off and 1.938 mA running, against 1.456 and 1.940 mA from the device vectors. On the extracted core (CI) the row has its figure at every corner.
   * - E2
     - serious
     - The circuit fault patched cells/mixer_core.spice, which is no longer simulated once the core is extracted.
     - The fault (swapped_hold_gate) exchanges hold and hold_b on the transmission gate of the LO buffer's tail, a block that stays schematic.
     - faults check (CI). On a patched copy the gain at tt is -13.3 dB.
   * - E3
     - serious
     - Every node of the LO tail loop is inside a listed cell, so a series probe in a deck is dropped with the deck's copy of that cell.
     - The stability bench is a command bench that puts its probes into a copy of the netlist that signoff supplies, finding the broken devices by their connections.
     - stability bench (CI).
   * - E4
     - serious
     - Magic extracts every gate finger as its own transistor, which more than doubles the run time of the whole circuit.
     - ``layout/merge_fingers.py`` writes the project's extracted netlist from Magic's with each transistor's fingers merged and every capacitor kept, and the madix configuration signs off on it.
     - gain bench at tt: 29 s of CPU merged against 64 s with Magic's fingers, the gains within 0.001 dB. The whole CI time is in the README.
   * - E5
     - minor
     - The constant-gm core is a positive loop that never reaches unity, so a lowest-margin measurement would fail on it or drop it.
     - Each loop that crosses unity gets a margin, and each loop that never does is printed with its peak gain. The measurement's tests hold a case with no crossing.
     - stability bench (CI): the core's loop gain is -0.39 to -0.36 at DC and never reaches unity.

Fourth review
-------------

The signed-off design was reviewed again from the landed waveforms of its gain bench, and the plan for the power-down mode, band hopping and the isolation at the other ports was worked by reading alone before any of it was built. Figures marked CI come from the whole run of ``.ci/run`` in a fresh clone of commit a95d2fe.

.. list-table::
   :header-rows: 1
   :widths: 5 9 28 24 34

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covering run and result
   * - F1
     - serious
     - Each IF pin carried the common mode at 2 fLO that the source nodes make by following the higher gate, 62 mV at tt and 79 mV at ff_cold against a differential IF tone of about 9 mV, with 7 to 14 mV more at fLO. The differential 2 pF load does not filter it, so the baseband filter receives it, and it deepened the trough that set the sinks' headroom.
     - 0.5 pF MIM on each core drain and 2 pF on each IF pin, in if_buffer. The gain bench prints the IF pins' common mode at fLO and 2 fLO, and row if_cm_ripple holds the larger to 15 mV at every corner.
     - gain bench (CI): the larger of the two is 5.6 mV at tt and at most 10.0 mV (ff_cold, at 2 fLO), against 62.3 mV at tt before the filter. The gain row keeps 5.72 dB at ss_hot.
   * - B1
     - serious
     - In power-down nbias is held at VSS, so the start-up pull-up (pfet 0.42/4 um, gate on nbias) has the whole supply as gate drive and passes 2 to 4 uA into whatever holds kick low, over the 1 uA budget.
     - A series pfet on en_b in the pull-up's source and an nfet on en_b that holds kick low, released on the same edge.
     - powerdown bench (CI): 0.097 uA at tt and 0.634 uA at fast transistors, low resistors, 85 C and 1.98 V. Fault startup_cut_on_en puts the series pfet on en. On a patched copy powerdown_current reads 2.88 uA at tt, and the faults check of CI catches it.
   * - B4
     - serious
     - RF-to-IF isolation taken at the corners reads a null of the symmetric circuit, and LO-to-RF isolation taken per pin reads the 2 fLO common mode that the source nodes carry (tens of mV). The isolation deck did not save the RF pins.
     - Both are taken under the isolation bench's 16 mismatch samples at tt. LO-to-RF is the differential phasor at fLO across the RF pins with the 2 fLO common mode printed beside it, and RF-to-IF comes from a 4,100 MHz RF tone added to the same run.
     - isolation bench, 16 samples (CI): LO-to-RF at least 48.9 dB with 35.7 to 41.9 mV of 2 fLO common mode printed beside it, RF-to-IF at least 54.6 dB, LO-to-IF at least 76.0 dB.
   * - B5
     - serious
     - In power-down with the LO running at 1.98 V, vb at VSS and about 0.38 V of LO on the LO pair's gates against drains that the loads hold at VDD put about 2.36 V across the pair's gate oxide for as long as the part sleeps.
     - vb is held at VDD in power-down. The replica that sets vb is opened by an nfet on en, because it would otherwise draw 96.6 uA from vb at VDD.
     - powerdown bench (CI), row sleep_oxide: at most 0.765 V (ss_cold).

Fifth review
------------

The plan for drawing every analog block had two faults, found by reading it before the blocks were drawn (B2 and B3 of the review of the plan beyond the specification). Figures marked CI come from the whole run of ``.ci/run`` in a fresh clone of commit 9da8623, with every analog block extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 9 28 24 34

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covering run and result
   * - B2
     - serious
     - swapped_hold_gate patches cells/lo_buffer.spice and sink_reference_size patches cells/if_buffer.spice. Once those cells have layout keys the schematic is never simulated, so neither fault is caught and the faults check fails. startup_cut_on_en patches cells/bias.spice in the same way.
     - Each fault is a slip in the cell's layout script (``HOLD_GATES`` in layout/lo_buffer.py, ``SINK_FINGERS`` in layout/if_buffer.py, the start-up pfet's gate bar in layout/bias.py) carried into the schematic, because ``signoff extract`` writes no netlist for a layout that fails its match. Each entry's build step (``make extract``) redraws, re-extracts and merges the fingers.
     - faults check (CI): swapped_hold_gate caught by gain (-15.40 dB at ss_hot), sink_reference_size by iip3 (-13.03 dBm at ss_cold) and startup_cut_on_en by powerdown_current (2.91 uA at tt, limit 1 uA). The last had no build step in the first whole run with the blocks drawn (097c148) and was missed there (the design notes, Build step of a moved fault).
   * - B3
     - serious
     - Magic names unlabelled nets like a_123_n456#. The stability bench opens loops at ota_out, ref, pgate, ngate, kick, drain1 and drain2, so it finds no loop in a drawn bias or lo_buffer, and the start-up bench drops '#' nodes, so an unlabelled net would start the gain window at 0 V.
     - Every internal net of the four new blocks carries a label (the pull-down joints of test_mux take their input's name, like test_1). tests/test_stability.py runs the probe insertion on the merged extractions of bias and lo_buffer and refuses a net named after a device terminal in any of the six. The start-up bench fails on an unnamed net of a listed cell and carries the kit cells' own inner nodes, which it used to drop.
     - measurement tests (CI, 351 passed), stability bench (CI): lowest margin 64.0 degrees (ff_cold), every loop found in the extraction. start-up bench (CI): 5.61 dB at ss_hot, with 20 inner nodes of the test controller's kit cells carried into the window at tt.

Sixth review
------------

The landings of power-down, band hopping, the other ports' isolation and every block drawn were read as netlists, layout pictures, waveforms and CI logs, and a whole ``.ci/run`` of commit 32faa66 passed in a fresh clone. Figures marked CI come from the whole run of ``.ci/run`` in a fresh clone of commit 2b7473c.

.. list-table::
   :header-rows: 1
   :widths: 5 9 28 24 34

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covering run and result
   * - H1
     - serious for the datasheet
     - The noise estimate rose from 11.05 to 16.69 dB (ss_hot). With the switches frozen, the bench read every source at the RF frequencies, where the drain filter (0.5 pF on each core drain with the 280 ohm loads, then the followers and 2 pF on each IF pin) attenuates the signal, while the followers' and sinks' noise enters after that filter. In the running mixer the signal crosses the drains at the IF, where the filter costs under 1 dB.
     - Each device's noise is referred through the path that it takes in the running mixer. The switches, tails and gate bias are taken at the RF points through the frozen gain. The loads, followers, sinks and the sinks' bias are taken at the IF points through the frozen gain with the drain filter's transimpedance at the IF in place of the one at the RF. The figure is still labelled an estimate with the switches frozen.
     - noise bench (CI): 7.82, 6.85, 9.00 and 6.41 dB at tt, ss_cold, ss_hot and ff_cold, against 13.77, 13.41, 16.69 and 10.41 dB with every source referred at the RF. tests/test_noise.py builds a source ahead of the switches and one after them with known densities and catches a factor of two or a source on the wrong path.
   * - H2
     - minor
     - The model's supply coupling read -129.5 dB at tt and -81 to -88 dB at the other corners, against -55 to -59 dB under mismatch, and the datasheet did not say that the corner figures are residues of the symmetric circuit's null.
     - The datasheet's model section says so and gives the 16 samples' figures as the meaning of the model's supply term.
     - model bench with 16 samples (CI): supply coupling -73.2 to -49.1 dB, against -80.1 to -90.5 dB at the corners, where it is a residue of the null.
   * - H3
     - serious
     - The whole run's ngspice CPU had grown to about 7,500 s on a fast host and 22,387 s here (32faa66), one landing was refused at the 120-minute limit, and a 2-core machine would not land.
     - Gain windows start after 40 ns, the ripple bench settles for 100 ns and runs at 20 ps, the model bench takes one transistor run a corner or sample with a 50 ns two-tone window, the wake-up bench runs at a coarse step up to its windows, the core configuration simulates merged extractions, and the hold-gate fault is aimed at the LO buffer's own row. No row, limit, corner, sample count, seed, stimulus level or figure's definition changed.
     - the design notes, Simulation time: 13,599 s of analysis time at 2b7473c (CI) against 22,387 s at 32faa66 on the same host, 0.61. The aim of half is missed and stays in signoff/pending with the attempts that did not hold.
   * - H4
     - minor
     - ``make crossings``, ``make lo_power`` and ``make mismatch`` last ran before the power-down devices, the IF common-mode filter and the drawn blocks.
     - All three were run again on the drawn blocks, and the datasheet quotes the new runs.
     - make crossings and make lo_power in the working tree of be76495, and make mismatch with 64 samples in a fresh clone of be76495, whose isolation, ripple and test-mode benches are those of 2b7473c: every row met at every crossing and every LO level, and the worst of 64 samples reads 46.63 dB LO-to-RF (sample 18, limit 45 dB), 54.77 dB RF-to-IF, 71.41 dB LO-to-IF, 61.93 dB supply rejection and 0.446 dB test-mode error.
   * - H5
     - minor
     - ``flow/spice.py`` took the target of an ``assign`` as any port, so an input port assigned from an internal net would have been written as a rename.
     - An assign whose target is an input port, by the netlist's own declaration or by the controller's interface, is refused.
     - tests/test_logic.py, test_spice_assign_to_an_input_refused (CI, 429 tests passed).

Seventh review
--------------

The landing of the simulation-time work at commit b249c91 was read as decks, measurement code and design notes, to find figures that the changed benches compute wrongly and checks that can no longer fail. Figures marked CI come from the whole ``.ci/run`` in a fresh clone of commit 39a9995.

.. list-table::
   :header-rows: 1
   :widths: 5 9 28 24 34

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covering run and result
   * - J1
     - serious
     - ``madix.spectrum`` resampled the simulator's points linearly onto a grid at their mean step. A 4.06 GHz tone then read 0.071 dB low on 10 ps points set 5 ps off the grid and 0.189 dB low on the ripple bench's 20 ps points, so every conversion gain read high by 0.01 to 0.19 dB, depending on where the points fell. The design notes put most of that down to the time step.
     - The spectrum and the hop bench resample with a four-point cubic through the simulator's own points, after dropping points that follow their neighbour by under a quarter of the mean step. The gain deck was run again at 5, 10 and 20 ps, and the channels, start-up, wake-up and test-mode benches take longer steps where they read within the simulation-time tolerances.
     - tests/test_spectrum.py: a 4.06 GHz tone on 10 and 20 ps points at three offsets from the grid reads within 0.01 dB, and close points with solver noise stay within 10 uV. The design notes, sections Linear resampling of the spectrum and Simulation time, second pass: 6.1412, 6.1423 and 6.1496 dB at 5, 10 and 20 ps at tt. Whole run 3,029 s of analysis time against 7,284 s for 32faa66 side by side (0.42).
   * - J2
     - minor
     - No planted fault reached the wakeup row, and its reference run with EN high goes through the same coarse part and restart as the run under test, so a slow wake-up would be seen only through the woken window.
     - The fault nbias_caps_on_kick lands the nbias decoupling strap on the start-up's kick spine in the bias layout, which delays the wake-up. It is aimed at the wakeup row.
     - faults check (CI): caught by wakeup at ss_cold, 141.43 dB against at most 0.5 dB. The unplanted circuit reads at most 0.0012 dB (ff_cold).

Review of the Q path and the macros
-----------------------------------

The plan for the simulation time, the matched Q path (madix_iq) and the two drawn macros was read against the landed netlists and configurations of commit 32faa66. The rows below belong to madix_iq and the macros. Figures marked CI come from the whole ``.ci/run`` in a fresh clone of commit bae84f9 on 8 cores.

.. list-table::
   :header-rows: 1
   :widths: 5 9 28 24 34

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covering run and result
   * - G1
     - serious
     - The I/Q configuration as first planned cost about 2,100 to 3,100 CPU seconds at 32faa66's rates, over its budget of a quarter of 32faa66's, and its four corner runs of the image rejection read a null, because without mismatch the two paths are one netlist.
     - The image rejection is judged on the 16 samples only, from one deck of 100 ns settling and a 50 ns window with tones at 20, 60, 140, 200 and 260 MHz above the LO. The LO-to-IF isolation comes from the same runs, the fault is aimed at that deck, and the corner runs of iq_function print the imbalance and the phase error without a limit.
     - The design notes, section Simulation time of madix_iq: the whole madix_iq configuration, fault included, summed 1,796 s of analysis time in a whole ``.ci/run`` of bae84f9 beside a whole run of 32faa66 that summed 10,143 s, which is 0.18 of it. iq_image_rejection on 16 samples (CI: 46.96 dB worst).
   * - G2
     - serious
     - A macro configuration that lists the macro alone simulates Magic's flat extraction, 614 transistors against 56 after the finger merge, at 6 to 10 times a merged run.
     - Each macro configuration names its own extraction with the fingers merged, which must match the schematic and keep at least half of Magic's capacitance.
     - Not covered yet: the macros are not drawn, and the item stands in signoff/pending.
   * - G3
     - serious
     - With the tones above the LO and the Q LO lagging, the wanted Q output leads I by 90 degrees. A measurement that expects Q to lag reads a correct circuit as the image, the planted swap then passes, and swapping IFQ in the netlist ships the inverted spectrum.
     - The sideband is stated once (θ = phase(Q) - phase(I) - 90 degrees, the wanted tone at -f_IF in I + jQ) in ``madix/sideband.py``, the README and the datasheet.
     - tests/test_sideband.py builds a pair with known g and θ, a near-ideal pair and its negation, and a lagging Q, and reads each sign. The fault q_outputs_swapped is caught by iq_image_rejection at every sample (CI: -75.8 to -47.1 dB), and the unplanted circuit reads 46.96 to 70.30 dB.
   * - G4
     - minor
     - Mirroring the Q path about the axis of the RF pins puts RF_P on the I side and RF_N on the Q side, so a mirror copy of the I path's RF route ties RF_N to the Q core's rf_p, which LVS refuses. Editing the schematic to match inverts the Q output.
     - The Q path takes both its RF and its LO with swapped polarity in ``cells/madix_iq.spice``, which keeps its output sign and makes the mirror image equal to the netlist.
     - iq_image_rejection on the netlist with the swap (CI: 46.96 dB worst of 16 samples, so the Q output has its right sign). The LVS of the drawn madix_iq macro is not run yet, because the macro is not drawn.
   * - G5
     - minor
     - Each test_mux carries EN's pull-down of about 140 kohm, so two paths draw about 28.7 uA at 1.98 V with low resistors, over the pin's 20 uA budget. TEST and TSEL double the same way.
     - The pull-downs of EN, TEST, TSEL and QSEL are drawn once, in the cell pulldowns, and each path has a test_mux_iq without them.
     - iq_en_pulldown at every corner (CI): 11.19, 9.40, 8.87 and 14.34 uA at tt, ss_cold, ss_hot and ff_cold, at most 20 uA.
   * - G6
     - minor
     - No analog row sees QSEL, since without mismatch both paths give the same test readings, so a controller that ignores QSEL passes iq_test_prediction.
     - The controller's testbench and reset test cover every QSEL level, and check exactly one path's selects on in test mode and none otherwise.
     - logic_bench and logic_reset (CI): no failed check in 131,072 and no unknown output. tests/test_logic.py plants five Q-path slips into copies of the RTL, and the testbench catches each.
