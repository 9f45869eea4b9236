Madix datasheet
===============

Madix is the I-path down-conversion mixer of a direct-conversion MB-OFDM UWB receiver on SKY130. It converts the LNA's differential output in Mode 1 channels 1 to 3 (3,432, 3,960 and 4,488 MHz) to baseband from 20 to 264 MHz. A double-balanced nfet_01v8 quad switches the RF current that its res_high_po tail resistors and MIM coupling capacitors deliver to its source nodes, so the input is matched to 50 ohm a side without a network or a transconductor. The technique follows "A Wideband Down-Converter for the Ultra-Wideband System" (Kim et al.), Section II.

Every figure here is from transistor-level simulation of the schematic with estimated wire loads. No block is drawn or extracted yet, and the Verilog-A model is not written, so no figure comes from an extracted layout or from the model.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - RF_P, RF_N
     - input
     - RF from the LNA, 100 ohm differential, AC-coupled inside (no DC path on chip)
   * - LO_P, LO_N
     - input
     - LO, 0 dBm available from 100 ohm differential (0.894 V peak differential open circuit), AC-coupled inside
   * - IF_P, IF_N
     - output
     - baseband into 2 pF and 10 kohm differential
   * - TEST
     - input
     - test mode when high, pulled down inside by about 100 kohm
   * - TSEL
     - input
     - test reading: low selects the tail replica current, high the IF common mode; pulled down inside
   * - TPAD
     - analog
     - test pad, isolated in normal mode
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V

Operating conditions
--------------------

Supply 1.62 to 1.98 V, junction temperature -40 to 85 C. The corners simulated are tt (1.8 V, 27 C), ss_cold (slow transistors, high resistors and capacitors, 1.62 V, -40 C), ss_hot (the same at 85 C) and ff_cold (fast transistors, low resistors and capacitors, 1.98 V, -40 C).

Characteristics
---------------

All values come from the whole ``signoff run signoff/madix.toml`` whose time is given in the README, on the schematic. Conversion gain is the differential IF voltage over the differential voltage at the RF pins, with the lowest value over IF tones at 20, 64, 136, 212 and 264 MHz.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - Bench
   * - Conversion gain, channel 2 (dB)
     - at least 0
     - 6.24
     - 6.63
     - 5.13
     - 7.17
     - gain
   * - Conversion gain, channels 1 to 3 (dB)
     - at least 0
     - 6.21
     - 6.59
     - 4.96
     - 7.10
     - channels
   * - Differential return loss, 3.1 to 4.9 GHz (dB)
     - at least 10
     - 13.46
     - 13.21
     - 12.48
     - 12.75
     - match
   * - Gain after a supply ramp, worst of 1 us and 100 us (dB)
     - at least 0
     - 6.24
     - 6.62
     - 5.12
     - 7.17
     - startup
   * - Test-mode prediction error (dB)
     - at most 1.5
     - 0.42
     - 0.07
     - 0.26
     - 0.03
     - testmode
   * - DSB noise figure, estimate from .noise with the switches frozen (dB)
     - at most 20 (stretch)
     - 8.4
     - 7.6
     - 9.9
     - 6.6
     - noise
   * - LO amplitude at the quad gates, channels 1 to 3 (V peak)
     - 0.28 to 0.42 (budget)
     - 0.355 to 0.378
     - 0.366 to 0.393
     - 0.336 to 0.364
     - 0.373 to 0.390
     - channels
   * - Running tail current a side (mA)
     -
     - 1.94
     - 1.54
     - 1.71
     - 2.27
     - gain
   * - Switch drain-source voltage, running (V)
     - at least 0.5 (budget)
     - 0.77
     - 0.72
     - 0.56
     - 0.97
     - gain

At the typical corner only:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Value
     - Bench
   * - Supply current, LO at channel 2 (mA)
     - at most 20
     - 13.53
     - current
   * - LO-to-IF isolation, worst of 16 mismatch samples (dB)
     - at least 40
     - 65.4
     - isolation
   * - Rejection of a 10 mV, 1 MHz supply ripple, worst of 16 mismatch samples (dB)
     - at least 30
     - 59.7
     - ripple
   * - LO voltage at the pins (V peak differential)
     -
     - 0.883
     - isolation

The rows held at the typical corner alone were also run once at the other corners with ``signoff sim`` outside sign-off, two mismatch samples each where the row has samples. Supply current is 11.09 mA (ss_cold), 11.77 mA (ss_hot) and 15.47 mA (ff_cold). LO-to-IF isolation is at least 75.8, 77.4 and 69.7 dB, and supply rejection at least 69.5, 58.7 and 73.3 dB, at the same three corners.

At fast transistors with low resistors, 85 C and 1.62 V, the conversion gain is 3.86 dB and the return loss 13.13 dB (rows gain_fast_hot_low and return_loss_fast_hot_low of the same run). IIP3, IIP2 and the model's agreement with the transistors wait for the Verilog-A model.

.. image:: plots/conversion_gain.png

.. image:: plots/return_loss.png

The plots are drawn by ``doc/plots.py`` from the same run.

Test mode
---------

With TEST high the LO buffer tail is turned off and the lo_n gates of the quad are grounded, so one switch of each half conducts the tail current set by the gate bias replica, whether or not an LO is applied. Each load then carries one held tail current, and the core IF common mode is VDD minus that current times R_L. TSEL selects what reaches TPAD: low connects the drain of a test replica (a twelfth of one half of the quad, on the same gate bias) and high connects the midpoint of two 20 kohm sense resistors across the core IF nodes. In normal mode both transmission gates are off and the replica draws no current.

Tester procedure:

1. Apply VDD with TEST high. No LO or RF is needed.
2. With TSEL high, read TPAD with a high-impedance voltmeter. This is V_cm.
3. With TSEL low, force TPAD to V_cm and read the current that flows into it. This is I_rep.
4. Compute the predicted channel-2 conversion gain, with T the test temperature in kelvin::

      G = c0 + 20 log10(VDD - V_cm) + c1 * 20 log10(T / 300.15 K) + c2 * log10(I_rep / 120 uA)
          + c3 * (VDD - 1.8 V) + c4 * 20 log10((VDD - V_cm) / I_rep / 3 kohm)

   with c0 = 14.5038 dB, c1 = -2.04619, c2 = 26.7832 dB, c3 = -1.05351 dB/V and c4 = 2.28501.

No constant is adjusted per part. The constants are fitted by ``python3 -m madix.fit_testmode`` over ten transistor-level points: the four corners, each also at the other end of the supply range, and two corners with the passives against the transistors (slow with low resistors at 85 C, fast with high resistors at -40 C). At eight points left out of the fit, the prediction lies within 0.76 dB of the simulated gain, and at the four corners within 0.42 dB.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
     - Main values at tt, and their source
   * - mixer_core
     - quad of nfet_01v8 48/0.15 um with 12 fingers, 250 ohm tails (twelve 3 kohm res_high_po units), 281 ohm loads, 8.2 pF RF coupling (four MIM squares a side), 1 pF LO coupling and 15 kohm gate-bias resistors
     - 1.46 mA a side with the LO off, 1.94 mA running (gain bench)
   * - lo_buffer
     - CML pair 40/0.15 um with 150 ohm res_high_po loads, tail set by v(nbias) across a 14 kohm res_high_po through a small amplifier loop, hold by a transmission gate and a pull-down on the tail gate
     - 5.5 mA (lo_block bench)
   * - if_buffer
     - nfet source followers 100/0.15 um on nfet sinks of 20 nbias units
     - 2 mA a side by design (20 units of the 100 uA nbias reference)
   * - bias
     - cascoded constant-gm reference with res_high_po R_B and start-up, gate-bias replica of one twelfth of a half fed with 120 uA, nbias reference of 100 uA, MIM decoupling
     - 0.38 mA (bias_block bench)
   * - test_mux
     - test replica, IF common-mode sense resistors, two transmission gates to TPAD, the gate_n hold switch and the switch that grounds the gate_n bias resistor in hold, pull-downs on TEST and TSEL
     - no current in normal mode
   * - test_ctrl
     - decode of TEST and TSEL in sky130_fd_sc_hd cells (hand-written netlist)
     - normal mode whenever TEST is low
