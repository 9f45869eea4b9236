Design review
=============

The plan was reviewed before design work, and a second set of cases was worked later from the plan and the specification alone. Each row below is a case that held for the plan, with its severity, the fix taken and the run that covers it. The figures come from the whole ``signoff run signoff/madix.toml`` whose time is given in the README, unless the row names another run. All of them are on the schematic with estimated wire loads, because no block is drawn yet.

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
     - Every bench prints its CPU time (cpu_s). The whole signoff run took 16.5 minutes on 8 cores with the planted fault, without the model and logic benches that are not built yet.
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
     - Not covered yet: the model bench is not written, and the row stands in signoff/pending.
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
