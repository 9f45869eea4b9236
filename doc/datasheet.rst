Madix datasheet
===============

Madix is the I-path down-conversion mixer of a direct-conversion MB-OFDM UWB receiver on SKY130. It converts the LNA's differential output in Mode 1 channels 1 to 3 (3,432, 3,960 and 4,488 MHz) to baseband from 20 to 264 MHz. A double-balanced nfet_01v8 quad switches the RF current that its res_high_po tail resistors and MIM coupling capacitors deliver to its source nodes, so the input is matched to 50 ohm a side without a network or a transconductor. The technique follows "A Wideband Down-Converter for the Ultra-Wideband System" (Kim et al.), Section II.

Every analog block is drawn and extracted: the quad with its tails, loads and coupling components (mixer_core), the LO buffer's switching pair with its loads (lo_pair), lo_buffer, if_buffer, bias and test_mux. Every transistor-level figure of the whole circuit is simulated with the six blocks as extracted netlists (capacitance only, each transistor's fingers merged) and estimated wire loads only on the routes between blocks, and is marked "extracted" below. IIP3 and IIP2 come from the Verilog-A model (``model/madix.va``), whose parameters are fitted at each corner and sample to transistor runs of that same whole circuit, and are marked "model". The test controller is the routed netlist of the stock OpenROAD flow in the kit's standard cells.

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
     - baseband into 2 pF and 10 kohm differential, common mode 0.35 to 0.81 V over the corners and crossings
   * - EN
     - input
     - enable, active high, pulled down inside by about 140 kohm; low or floating powers Madix down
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

Every value in this section comes from the whole ``.ci/run`` in a fresh clone of commit 39a9995 (``signoff run`` on signoff/core.toml and signoff/madix.toml), which ended SIGNOFF PASS in both configurations. Every analog block is simulated from its extraction (capacitance only, fingers merged, shorted dummies left out), estimated wire loads remain only on the routes between blocks, and the test controller is its routed netlist. signoff's notes list only test_ctrl as simulated from its SPICE netlist, with no layout extracted. Every row comes from the extracted circuit except those marked as from the model. Conversion gain is the differential IF voltage over the differential voltage at the RF pins, with the lowest value over IF tones at 20, 64, 136, 212 and 264 MHz, read over 250 ns from 40 ns after the LO starts. The spectrum is taken from a four-point cubic through the simulator's own points, which reads the gain within 0.01 dB at maximum steps of 5, 10 and 20 ps. The gain deck at tt reads 6.1412, 6.1423 and 6.1496 dB at those steps in ``signoff sim`` of the deck and of copies with the step edited (the design notes, Linear resampling of the spectrum). The gain bench runs at 5 ps and the match bench at 3 ps. The hop, isolation, power-down and current benches and the model bench's transistor runs take 10 ps, the test-mode bench 15 ps, and the channels and ripple benches and the start-up and wake-up windows 20 ps. The benches at 20 ps read the channel-2 gain 0.01 to 0.03 dB above the gain bench, the most at ff_cold.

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
     - 6.14
     - 6.54
     - 5.56
     - 6.98
     - gain
   * - Conversion gain, channels 1 to 3 (dB)
     - at least 0
     - 6.13
     - 6.55
     - 5.55
     - 6.93
     - channels
   * - Differential return loss, 3.1 to 4.9 GHz (dB)
     - at least 10
     - 12.38
     - 12.32
     - 11.88
     - 11.40
     - match
   * - Return loss of the drawn core alone (dB)
     - at least 10
     - 12.34
     - 12.30
     - 11.85
     - 11.39
     - core_match
   * - Gain after a supply ramp, worst of 1 us and 100 us (dB)
     - at least 0
     - 6.15
     - 6.51
     - 5.57
     - 7.00
     - startup
   * - Lowest phase margin of the feedback loops (degrees)
     - at least 45
     - 65.2
     - 64.0
     - 64.5
     - 64.0
     - stability
   * - Test-mode prediction error (dB)
     - at most 1.5
     - 0.03
     - 0.22
     - 0.20
     - 0.18
     - testmode
   * - IIP3, tones at 4,060 and 4,080 MHz, LO at 3,960 MHz, per-tone available power (dBm), model
     - at least -10
     - 5.53
     - 3.71
     - 3.97
     - 5.87
     - model
   * - Model less transistors, channel-2 conversion gain (dB), model
     - at most 1
     - 0.004
     - 0.008
     - 0.010
     - 0.001
     - model
   * - IIP2 without mismatch (dBm), model
     - (judged under mismatch)
     - 58.0
     - 58.8
     - 56.6
     - 63.1
     - model
   * - DSB noise figure, estimate from .noise with the switches frozen (dB)
     - at most 20 (stretch)
     - 7.82
     - 6.85
     - 9.00
     - 6.41
     - noise
   * - IF pins' common mode at 2 fLO, and at fLO (mV)
     - at most 15
     - 4.8, 1.5
     - 3.4, 1.4
     - 2.8, 1.0
     - 8.5, 2.0
     - gain
   * - IF difference after a hop between channels 1 and 3, worse direction (dB of the IF tone)
     - at most -20
     - -68.5
     - -59.8
     - -60.1
     - -75.3
     - hop
   * - Gain 1 us after EN rises, less the gain with EN high throughout (dB)
     - at most 0.5
     - 0.00023
     - 0.00062
     - 0.00011
     - 0.00116
     - wakeup
   * - Supply current with EN low and the LO running (uA)
     - at most 1 at tt
     - 0.128
     - 0.148
     - 0.218
     - 0.123
     - powerdown
   * - Largest gate-to-drain or gate-to-source voltage of the LO pair with EN low (V)
     - at most 1.98
     - 0.674
     - 0.771
     - 0.669
     - 0.703
     - powerdown
   * - EN pull-down current with EN high (uA)
     - at most 20
     - 11.19
     - 9.40
     - 8.87
     - 14.34
     - wakeup
   * - LO amplitude at the quad gates, channels 1 to 3 (V peak)
     - 0.28 to 0.42 (budget)
     - 0.334 to 0.364
     - 0.343 to 0.378
     - 0.310 to 0.346
     - 0.356 to 0.380
     - channels
   * - Running tail current a side (mA)
     -
     - 1.91
     - 1.52
     - 1.68
     - 2.24
     - gain
   * - Switch drain-source voltage, running (V)
     - at least 0.5 (budget)
     - 0.79
     - 0.74
     - 0.58
     - 0.98
     - gain
   * - IF output common mode (V)
     -
     - 0.58
     - 0.40
     - 0.37
     - 0.78
     - gain
   * - Sink drain voltage above vdsat at the signal's trough (V)
     - above 0
     - 0.367
     - 0.249
     - 0.134
     - 0.609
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
     - 13.57
     - current
   * - LO-to-IF isolation, worst of 16 mismatch samples (dB)
     - at least 40
     - 71.4
     - isolation
   * - LO-to-RF isolation, 0 dBm available against the LO power across the RF pins, worst of 16 mismatch samples (dB)
     - at least 45
     - 49.4
     - isolation
   * - RF-to-IF isolation, RF tone at 4,100 MHz, worst of 16 mismatch samples (dB)
     - at least 46.3
     - 55.0
     - isolation
   * - Rejection of a 10 mV, 1 MHz supply ripple, worst of 16 mismatch samples (dB)
     - at least 30
     - 61.9
     - ripple
   * - Test-mode prediction error, worst of 16 mismatch samples (dB)
     - at most 1.5
     - 0.41
     - testmode
   * - IIP2, worst of 16 mismatch samples (dBm), model
     - at least 30 (stretch)
     - 50.4
     - model
   * - Supply current with EN low, fast transistors and low resistors at 85 C and 1.98 V (uA)
     - at most 10
     - 0.698
     - powerdown
   * - LO voltage at the pins (V peak differential)
     -
     - 0.881
     - isolation

The 16 mismatch samples of the isolation bench give the spread below. LO-to-RF isolation is the differential LO phasor across the RF pins taken as power into the 100 ohm termination. The RF pins also carry 35.3 to 40.9 mV of common mode at 2 fLO, because the source nodes follow the higher gate, and that common mode is not counted as leakage. The IF offset is the differential DC at the IF pins with the LO running. It has no limit, and the baseband must take it. The four worst LO-to-RF samples are among the five with the largest IF offset, because the switches' threshold mismatch sets both.

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst
     - Best
     - Mean
     - Sigma
   * - LO-to-RF isolation (dB)
     - 49.4
     - 58.2
     - 55.3
     - 3.0
   * - RF-to-IF isolation (dB)
     - 55.0
     - 70.1
     - 61.2
     - 4.2
   * - LO-to-IF isolation (dB)
     - 71.4
     - 84.2
     - 81.4
     - 3.3
   * - IF DC offset (mV)
     - -7.2 and +6.9 (extremes)
     -
     - +0.0
     - 3.9

The same run holds the project's rows at points that no locked corner covers. At fast transistors with low resistors, 85 C and 1.62 V the conversion gain is 4.46 dB, the return loss 11.99 dB and the test-mode prediction error 0.45 dB. At typical transistors at -40 C and 85 C the prediction error is at most 0.17 dB.

The noise figure is an estimate from ``.noise`` with the switches frozen (one switch of each pair on, the quad's gates at vgb + 0.3 V and vgb - 0.3 V), and no periodic noise analysis was run. Each device's own output noise is referred to the input through the path that it takes in the running mixer. The switches, the tail resistors and the gate bias, whose noise is commutated with the signal, are taken at the RF points of channel 2 (3.98 to 4.224 GHz) through the frozen circuit's gain. The loads, the followers, the sinks and the sinks' bias are taken at the IF points (20 to 264 MHz) through the frozen gain with the drain-node filter's transimpedance at the IF in place of the one at the RF, both from an ``.ac`` of a test current at the core drains. The figure is the highest over the five point pairs, plus 10 log10(pi^2/8) = 0.91 dB for the double sideband. In the CI run at 39a9995 it is highest at 264 MHz, except at ff_cold (20 MHz). At 264 MHz the sources ahead of the switches add 2.42 times the source's noise at tt and 3.48 at ss_hot, most of it from the switches, and the sources after them 1.48 and 1.96, most of it from the loads. Referred through the frozen RF gain alone, as up to the whole run at 9da8623, the same runs read 13.77, 13.41, 16.69 and 10.41 dB, because the drain-node filter passes the drains' signal 25 to 32 dB less at the RF points than at the IF points while the followers' and sinks' noise enters after it (the design notes, Noise estimate through each source's path).

.. image:: plots/conversion_gain.png

.. image:: plots/return_loss.png

.. image:: plots/two_tone.png

The two-tone plot shows the model's IF output per tone against the input power per tone at tt and ss_cold, from its run at -30 dBm extended at slopes one and three to the intercept. The squares are the transistors' single-tone compression sweep and the crosses their own two-tone run at -20 dBm (fundamental and third-order product). The plots are drawn by ``doc/plots.py`` from a finished run's madix configuration (``python3 doc/plots.py build/signoff/madix``, which needs matplotlib). The conversion-gain plot is drawn from the run at 2b7473c and the two-tone plot from ``signoff sim`` of the model bench at f0281b1 (tt and ss_cold), whose legend takes the weaker fundamental and the stronger third-order product, as the iip3 row does. Drawn again from the run at 2b7473c, the return-loss and hop plots came out the same as those of the earlier runs, since their benches did not change. The wake-up plot is still the one drawn from the single 10 ps run at 9da8623, because the present bench's coarse part does not resolve the LO and its waveform before the window is not fit to be drawn.

Crossings
---------

``make crossings`` runs every block's shortest bench at the four crossings of the specification's ranges that the locked corners leave out. Each has slow transistors with low resistors and capacitors (at 1.62 V, -40 C and 85 C) or fast transistors with high ones (at 1.98 V and -40 C, and at 1.62 V and 85 C). The run in the working tree of commit be76495, whose cells and layouts are those of 32faa66, simulated the drawn blocks from their merged extractions. It met every row, and every block worked. The testmode bench also ran its 16 mismatch samples at each crossing. The run predates the cubic resampling of the spectrum (commit abf407c), which reads the gain deck at tt 0.015 dB lower at a 5 ps maximum step and 0.061 dB lower at 10 ps.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, low, -40 C
     - ss, low, 85 C
     - ff, high, -40 C
     - ff, high, 85 C
     - Bench
   * - Conversion gain, channel 2 (dB)
     - 5.72
     - 4.53
     - 7.88
     - 5.30
     - gain
   * - Return loss, 3.1 to 4.9 GHz (dB)
     - 12.29
     - 12.29
     - 12.25
     - 11.81
     - match
   * - Test-mode prediction error (dB)
     - 0.07
     - 0.09
     - 0.06
     - 0.65
     - testmode
   * - Test-mode prediction error, worst of 16 samples (dB)
     - 0.58
     - 0.65
     - 0.43
     - 1.09
     - testmode
   * - Gain after a supply ramp (dB)
     - 5.72
     - 4.53
     - 7.88
     - 5.30
     - startup
   * - Lowest phase margin (degrees)
     - 64.9
     - 65.2
     - 65.8
     - 67.4
     - stability
   * - LO amplitude at the gates, channels 1 to 3 (V peak)
     - 0.372 to 0.392
     - 0.332 to 0.353
     - 0.335 to 0.363
     - 0.312 to 0.339
     - lo_block
   * - LO buffer supply current (mA)
     - 6.84
     - 6.28
     - 4.70
     - 4.39
     - lo_block
   * - Gate-bias replica current (uA)
     - 122.0
     - 154.9
     - 88.9
     - 112.4
     - bias_block
   * - VDD less vgb (V)
     - 0.416
     - 0.325
     - 0.898
     - 0.452
     - bias_block
   * - IF output common mode (V)
     - 0.378
     - 0.349
     - 0.812
     - 0.481
     - gain
   * - Sink margin to vdsat at the trough (V)
     - 0.203
     - 0.077
     - 0.658
     - 0.249
     - gain
   * - Switch drain-source voltage, running (V)
     - 0.713
     - 0.571
     - 1.016
     - 0.574
     - gain

The test-mode prediction is least accurate with fast transistors and high passives at 85 C and 1.62 V, where the worst of the 16 samples reads 1.09 dB against the 1.5 dB limit. That point is also the worst of the points held out of the formula's fit (Test mode).

Layout
------

Every analog block is drawn by its own script in ``layout/`` from the shared device helpers of ``layout/devices.py`` (rows of fingers with dummy islands, tap rings, res_high_po arrays and MIM plates), and ``make layout`` writes the GDS into build/gds. Each block is clean in Magic's DRC and the kit's KLayout deck and matches its schematic in netgen, and every internal net carries a label, so its extraction names no net after a device terminal. The core configuration (``signoff run signoff/core.toml``) judges all six. ``make extract`` runs Magic's extraction through ``signoff extract`` on layout/extract.toml and merges the fingers of each transistor into build/merged, and both configurations simulate each block from that merged extraction. Estimated wire loads remain only on the routes between blocks, in ``cells/madix.spice``.

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Area (um2)
     - Matching
   * - mixer_core
     - 194 by 96.4
     - 18,702
     - quad in one row of 48 fingers, common centroid; tails and loads in ABBA arrays with dummies
   * - lo_pair
     - 26.4 by 13.7
     - 361
     - pair in 2 um fingers interleaved in pairs (ABBA) with dummies
   * - lo_buffer
     - 86 by 79
     - 6,794
     - the tail's 92 fingers with its diode's two in the middle of one row; the amplifier's input pair and its pfet mirror each side by side on a shared strip between dummies; the three pfet copies in one row; the two gate-bias resistors mirrored
   * - if_buffer
     - 80 by 63.9
     - 5,113
     - followers in ABBA finger pairs in one row (25 units a side, centroids 0.04 um apart); sinks in ABBA finger pairs in one row, common centroid
   * - bias
     - 121 by 47.4
     - 5,738
     - xm2 split in two halves around xm1 and the gate-bias replica xrep, with dummies; cascodes in ABBA pairs; the four pfet mirror devices in two mirror-symmetric rows about one centroid; R_B and the replica tail in one array of the quad's tail unit
   * - test_mux
     - 76.3 by 40.1
     - 3,061
     - replica in the quad's 4 um fingers with dummies on two tail units; the two sense strings interleaved ABBA with a dummy at each end

The areas are the core configuration's figures from the CI run at 39a9995.

.. image:: plots/core_layout.png

mixer_core measures 194 by 96.4 um and lo_pair 26.4 by 13.7 um. The quad is one row of 48 fingers of 4 um in the order m1 m2 m3 m4 six times and then mirrored, so the four devices share one centroid, with two dummy fingers on vss at each end. The 24 tail units and the 20 load units are interleaved arrays of the two sides (ABBA) with a dummy unit on vss at each end. The RF coupling capacitors are two blocks of four 32 um MIMs mirrored about the quad's axis, with each bottom plate (met3) on the RF pin side. Every tap ring is tied to vss by metal. lo_pair holds the two 40 um devices in 2 um fingers interleaved in pairs (ABBA) with dummies, and the two 150 ohm loads.

Magic's extraction (``signoff extract signoff/core.toml mixer_core`` at commit a4350b7) puts 21 fF from each source node to VSS, 10.4 fF between the two source nodes, about 9 fF from each source node to each core IF node and 66 fF from each RF pin to VSS. The whole-circuit benches take that extraction with the fingers of each transistor merged (``make extract``). At commit dced5e4 the merged netlist ran a gain bench at tt in 29 s of CPU against 64 s for Magic's own, and the two gains agreed within 0.001 dB.

.. image:: plots/lo_pair_layout.png


.. image:: plots/lo_buffer_layout.png

lo_buffer has its transistors in an nfet band and a pfet band with a channel of met2 tracks between them, the resistors lying along x, and its tail gate, compensation and gate-bias MIMs under the ring. The tail leaves on a met2 plate as wide as its row, at the top edge beside gate_p and gate_n, to meet lo_pair. A p+ tap strip under the nfet band keeps the amplifier's pair within 15 um of a tap.

.. image:: plots/if_buffer_layout.png

if_buffer has the sinks' row under the followers' row. Each follower source reaches its sink drain by met3 straps, and vdd and vss are met3 sheets over the rows, so the 2 mA of a side never runs along a narrow track. The 0.5 pF drain capacitors sit above and the 2 pF output capacitors below, on one vss plate.

.. image:: plots/bias_layout.png

bias has its pfet mirror rows and small pfets in one n well over an nfet band with the resistors, the core row and the cascodes, and its five MIMs over the mirror rows and beside the cascodes.

.. image:: plots/test_mux_layout.png

test_mux has its transistors above a channel of met4 tracks and its resistors below: the pull-downs as meanders of 12.5 um units, the replica's two tail units and the sense strings.

Block rows
~~~~~~~~~~

Each drawn block has a row of its own in the core configuration, simulated from its merged extraction with ideal references in place of its neighbours (benches in ``benches/blocks/``). nbias comes from an ideal 100 uA into a copy of the bias block's diode. The values are from the CI run at 39a9995. Up to the whole run at 9da8623 these benches simulated Magic's own netlists, with the shorted dummies in place, and read within 1.6 % of the values below.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - Bench
   * - lo_gate_swing: fundamental at a quad gate, channels 1, 2 and 3 (V)
     - 0.28 to 0.42
     - 0.367, 0.354, 0.342
     - 0.398, 0.383, 0.367
     - 0.356, 0.341, 0.326
     - 0.375, 0.365, 0.355
     - lo_drive
   * - bias_replica_current (uA)
     - 75 to 170
     - 118.9
     - 86.2
     - 111.4
     - 124.8
     - bias_currents
   * - bias_reference_current (uA)
     - 64 to 145
     - 101.2
     - 73.8
     - 95.9
     - 105.8
     - bias_currents
   * - follower_gain at 264 MHz into 2 pF and 10 kohm (dB)
     - at least -2.3
     - -1.51
     - -1.55
     - -1.76
     - -1.37
     - follower
   * - replica_current through the pad gate (uA)
     - 150 to 350
     - 246.4
     - 183.3
     - 203.7
     - 314.0
     - replica

The lo_drive bench loads the pair with the quad-gate network (1 pF MIM, 15 kohm and the gates of two quad switches a side). Its window is the LO budget at the quad gates. The bias window comes from the constant-gm current, which goes as 1/(mu Cox R_B^2). The resistor corners (277 to 370 ohm/sq against 325) alone move it by -23 % to +38 %, and the window (-37 % to +43 % about tt's value) leaves room for temperature on top. The four corners read -28 % to +5 %. The follower limit is the source follower's 2.3 dB share of the losses after the core. The replica window is one sixth of a quad half's 1.44 mA with the tail resistor's corners and the pad gate's drop at 1.62 V. At ss_cold the replica's drain sits 0.59 V below the pad, which the test-mode formula's fit absorbs.

Test mode
---------

With EN and TEST high the LO buffer tail is turned off and the lo_n gates of the quad are grounded, so one switch of each half conducts the tail current set by the gate-bias replica, whether or not an LO is applied. Each load then carries one held tail current, and the core IF common mode is VDD minus that current times R_L. TSEL selects what reaches TPAD. Low connects the drain of a test replica, which is one sixth of one half of the quad on the same gate bias (16/0.15 um in four 4 um fingers over two 3 kohm tail units in parallel, about 240 uA at tt). High connects the midpoint of two 22.4 kohm sense resistors across the core IF nodes, each made of eight load units in series. In normal mode both transmission gates are off and the replica draws no current.

Tester procedure:

1. Apply VDD with EN and TEST high. No LO or RF is needed.
2. With TSEL high, read TPAD with a high-impedance voltmeter. This is V_cm.
3. With TSEL low, force TPAD to V_cm and read the current that flows into it. This is I_rep.
4. Compute the predicted channel-2 conversion gain in dB, with T the test temperature in kelvin::

      G = c0 + 20 log10((VDD - V_cm) / 1 V) - 10 log10(I_rep / 240 uA)
          + c1 * 20 log10(T / 300.15 K) + c2 * (VDD - 1.8 V)

   with c0 = 14.9015 dB, c1 = -0.674195 and c2 = 1.56133 dB/V.

The conversion gain goes as (2/pi)(gm + gmb) R_L times the losses after the core, which is gm/I times I R_L. The readings enter with fixed weights, and three constants are fitted.

.. list-table::
   :header-rows: 1

   * - Term
     - Weight
     - Meaning
   * - 20 log10(VDD - V_cm)
     - 1
     - held tail current times R_L
   * - log10(I_rep / 240 uA)
     - -10 dB a decade
     - gm/I of the switch at its held density of about 30 uA/um
   * - c0
     - fitted
     - 2/pi, gmb/gm, the running-to-held ratio of gm R_L, the follower and IF load losses
   * - c1
     - fitted
     - gm/I at a given density falls as the die warms
   * - c2
     - fitted
     - a low supply takes the running switches and the followers toward triode

No constant is adjusted per part. The constants are fitted by ``python3 -m madix.fit_testmode`` over ten transistor-level points on the extracted core: the four corners, each also at the other end of the supply range, and two corners with the passives against the transistors. The constants were refitted at commit 18aed10, after the IF common-mode filter took about 0.4 dB from the gain, and written into ``madix/testmode_constants.py`` (commit dbe9b83). The fitted points lie within 0.311 dB of the simulated gain. Six points left out of the fit lie within 0.579 dB (``python3 -m madix.fit_testmode --check`` at commit dbe9b83, with fast transistors and high passives at 85 C and 1.62 V the worst): fast at 85 C and 1.62 V, typical at -40 C and 85 C, slow with low passives at -40 C, and fast with high passives at 85 C and 1.62 V and at -40 C and 1.62 V. The fit and its check predate the cubic resampling of the spectrum (commit abf407c), which reads the gain deck at tt 0.015 dB lower at a 5 ps maximum step and 0.061 dB lower at 10 ps.

Power-down
----------

EN low powers Madix down, and a floating EN is pulled low inside. The test controller then holds every select and hold off, whatever TEST and TSEL are, so TPAD is isolated, and drives awake low to the analog blocks. The bias block holds the gate of its pfet mirrors at VDD and its core, nbias and vgb at VSS, so the quad, the follower sinks and the LO buffer's reference carry no current. Its start-up pull-up is cut at its source and its output held low, and both are released by the same edge. The LO buffer holds its tail gate at VSS, and its amplifier output and the pair's gate bias at VDD. The pair's gates then sit at VDD with the LO on them, against drains that the loads hold at VDD, which keeps the LO off the gate oxide. mixer_core and lo_pair are not changed.

EN can rise and fall at any time, with or without LO and RF. The bias starts from the EN edge as it does from a supply ramp, and the channel-2 gain taken from 1 us after the edge is within the figure below of the gain with EN high throughout. The EN pull-down draws no current with EN low.

.. list-table::
   :header-rows: 1

   * - Figure (CI at 39a9995)
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - VDD current with EN low, LO at 0 dBm, RF pins terminated, TEST and TSEL low (uA)
     - at most 1 at tt
     - 0.128
     - 0.148
     - 0.218
     - 0.123
   * - The same at fast transistors, low resistors, 85 C and 1.98 V (uA)
     - at most 10
     -
     -
     -
     - 0.698
   * - Largest gate-to-drain or gate-to-source voltage of the LO pair with EN low (V)
     - at most 1.98
     - 0.674
     - 0.771
     - 0.669
     - 0.703
   * - IF pins' level below VDD with EN low (V)
     -
     - 0.072
     - 0.253
     - 0.107
     - 0.129
   * - Channel-2 gain from 1 us after EN rises, less the gain with EN high throughout (dB)
     - at most 0.5
     - 0.00023
     - 0.00062
     - 0.00011
     - 0.00116
   * - EN pull-down current with EN high (uA)
     - at most 20
     - 11.19
     - 9.40
     - 8.87
     - 14.34

The supply current is averaged over 50 ns of a transient with the LO running, since an operating point can fail silently. In the wake-up bench EN rises at 50 ns with a 1 ns edge while the LO and the five RF tones run, and a second run keeps EN high throughout, with its gain window from 100 to 350 ns. Each run goes at a 100 ps maximum step up to 3 ns before its gain window and then through the window at 20 ps, started from the node voltages at the end of the coarse part. The single 10 ps run of the whole run at 9da8623 read 0.026 dB. That figure came from the linear resampling of the spectrum, because the points of its two windows fell differently against the resampling grid (the design notes, Wake-up bench at a coarse step). In the CI run at 39a9995 the figure is at most 0.0012 dB (ff_cold). In the single run of 9da8623 the IF output appeared within about 150 ns of the edge (plot below). The start-up fault startup_cut_on_en puts the start-up's series pfet on en in place of en_b. In the CI run at a95d2fe it drew 2.88 uA in power-down at tt and was caught by the powerdown_current row. Since bias is drawn, the fault slips the bias layout script and the schematic together. Its entry's build step (``make extract``) redraws and re-extracts the slipped bias, and in the CI run at 39a9995 the fault read 2.91 uA at tt and was caught. The fault nbias_caps_on_kick lands the strap of the nbias decoupling MIMs on the start-up's kick spine, so the start-up pull-up must charge 2 pF and the bias comes up late after EN rises (the design notes, Capacitance on the start-up kick). In the CI run at 39a9995 the woken window read a gain of -134.9 dB at ss_cold and -112.6 dB at ss_hot, and the wakeup row caught the fault at 141.43 dB (ss_cold).

.. image:: plots/wakeup.png

Band hopping
------------

In MB-OFDM Mode 1 the LO hops among the three channels every symbol, and the sub-band generator switches within 9.5 ns ("A Wideband Down-Converter for the Ultra-Wideband System", Section II). The hop bench switches the LO and an RF tone 136 MHz above it together from channel 1 to channel 3, and from 3 to 1, 100 ns into the run, where every source crosses zero. It compares the differential IF output with a run that stays on the final channel with the same absolute phase. The figure is the largest difference from 9.47 ns to 40 ns after the hop, in dB of the steady IF amplitude, the worse of the two directions.

.. list-table::
   :header-rows: 1

   * - Figure (CI at 39a9995)
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Largest IF difference from 9.47 to 40 ns after the hop, worse direction (dB of the IF tone)
     - at most -20
     - -68.5
     - -59.8
     - -60.1
     - -75.3
   * - Steady IF tone, channel 1 and channel 3 (mV)
     -
     - 8.75, 8.68
     - 9.69, 9.60
     - 9.07, 8.97
     - 8.37, 8.40

In the whole run at 9da8623, from which the plot below is drawn, the difference was -30 to -37 dB right at the hop and fell below -55 dB within about 2 ns at every corner, so the hop settles well inside the guard interval. The hop from channel 3 to channel 1 gives the larger figure at every corner.

.. image:: plots/hop.png

Model
-----

``model/madix.va`` is a continuous-time Verilog-A model for system simulation, compiled by OpenVAF (``make model``). With x the differential voltage at the RF pins and v_LO that at the LO pins, it computes

::

   s = tanh(v_LO / v_sw)
   y = s (a1 x + a3 x^3) + a2 x^2
   v_IF = y / (1 + j f / f_pole) + k_LO v_LO + k_sup (VDD - 1.8 V)

with each RF pin loaded by r_in in parallel with c_in, each LO pin by r_LO, and the IF pins driven about the common mode v_cm. The quadratic term reaches the IF without the LO. v_sw = 0.115 V sets the switching function so that the gain rises by 0.10 dB from -3 to +3 dBm of LO, as the transistors' did at tt in the ``make lo_power`` run on the cells of commit 124740f. The run on the drawn blocks (Sweeps outside CI) reads 0.147 dB at tt, and v_sw was not refitted to it. Both runs predate the cubic resampling of the spectrum (commit abf407c).

The model has an EN terminal, loaded by r_en = 140 kohm to VSS. EN is compared with half the supply through a tanh of 50 mV width, and the result multiplies the mixing terms and the whole IF drive. With EN low the model has no gain and no feedthrough, and both IF pins sit at VDD less v_off, where v_off = 0.07 V is the power-down output level that the powerdown bench reads at tt. The model bench runs the model once more with EN low and prints the peak differential output (asleep_if_uv, 0 uV) and the output common mode (asleep_if_cm_v).

The model bench (``python3 -m madix.model``) fits the parameters at each corner and each mismatch sample to one transient run of the whole circuit, whose sources are switched from one part to the next by envelopes with 2 ns edges. At a corner the run starts with a single tone at 4,060 MHz stepped through five levels from -30 to -15 dBm, 60 ns each from 40 ns on, and each level is read over its last 50 ns. a3 is fitted to that compression. Two equal tones at -20 dBm follow, read over 50 ns after 50 ns of settling, and a2 is taken from their second-order product at 20 MHz, which at a sample carries the sample's own mismatch. Last come the five small tones with a 10 mV supply tone at 8 MHz, read over 250 ns after 50 ns, which give a1 and the pole from the gain over the IF band, the input admittance, the LO pin voltage, the LO feedthrough and the supply coupling. A sample is judged on IIP2 alone, which does not depend on a3, so it skips the sweep, fits a3 = 0 and prints no third-order figure. Its two-tone part starts from the operating point and is read after 100 ns of settling. The run is 740 ns at a corner and 450 ns at a sample, both at a 10 ps maximum step. The model then runs alone with equal tones at -30 dBm for IIP3 and IIP2, read over 100 to 200 ns, and with the five small tones for its channel-2 gain. The fitted values below and the intercept, compression and headroom figures after them are from the CI run at 39a9995.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - a1
     - 3.469
     - 3.765
     - 3.416
     - 3.689
   * - a3 (1/V^2)
     - -6.29
     - -9.75
     - -7.73
     - -7.59
   * - a2 (1/V)
     - 0.0063
     - 0.0058
     - 0.0065
     - 0.0042
   * - r_in (ohm), c_in (fF)
     - 53.9, 317
     - 57.4, 310
     - 62.1, 303
     - 43.6, 367
   * - f_pole (MHz)
     - 646
     - 524
     - 488
     - 881
   * - LO-to-IF isolation, 1/k_LO (dB)
     - 83.8
     - 85.4
     - 87.2
     - 80.3
   * - Supply coupling k_sup (dB)
     - -90.8
     - -79.9
     - -89.2
     - -90.0
   * - Transistors' own two-tone intercept at -20 dBm (dBm)
     - 7.66
     - 5.59
     - 5.37
     - 8.84

Without mismatch the differential output of a supply tone, which both halves see alike, is a null of the symmetric circuit, so the corner values of k_sup are residues of that null and carry no meaning. Under mismatch the 16 samples at tt read -73.2 to -49.1 dB, with a median of -60.4 dB (CI at 39a9995), and that range is what the model's supply term stands for. A system simulation that needs the supply coupling of a real part should take k_sup from it rather than from a corner's fit.

.. list-table::
   :header-rows: 1

   * - Sample
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
   * - k_sup (dB)
     - -58.9
     - -54.9
     - -73.2
     - -53.3
     - -56.0
     - -70.0
     - -62.9
     - -64.0

.. list-table::
   :header-rows: 1

   * - Sample
     - 9
     - 10
     - 11
     - 12
     - 13
     - 14
     - 15
     - 16
   * - k_sup (dB)
     - -63.9
     - -55.2
     - -61.9
     - -57.8
     - -49.1
     - -62.8
     - -50.1
     - -72.8

The IF common-mode filter moved the output pole from 1.3 to 2.1 GHz down to 0.49 to 0.88 GHz. In the CI run at a95d2fe the filter had also lowered the LO feedthrough by 9.5 to 11.4 dB. The model's IIP3 is below the transistors' own two-tone intercept at every corner: by 2.14, 1.88, 1.40 and 2.97 dB at tt, ss_cold, ss_hot and ff_cold. This is because the fifth and higher orders add to the single-tone compression that a3 is fitted to, so the model errs on the safe side.

Compression and headroom. The sweep's top level is -15 dBm a tone, where the IF output is 0.17 to 0.19 V peak differential and the gain has compressed by 0.07 to 0.12 dB. At that level the stage from the source nodes to the load nodes (the switches into their loads) compresses most at every corner, by 0.07 to 0.11 dB, against at most 0.014 dB in the followers and nothing measurable at the input. The headroom that ends first is the follower sinks' at ss_hot, where the IF output's trough is 62 mV above the sinks' vdsat at -15 dBm (against 0.30 V at tt), while the switches keep at least 0.39 V of drain-source voltage. The sweep stops there, so it stays below the output limit at every corner.

Test controller
---------------

``rtl/test_ctrl.sv`` buffers EN to the analog blocks and decodes TEST, TSEL and QSEL. Every select and hold is gated by EN and TEST, so in power-down and in normal mode no output depends on TSEL or QSEL, and in power-down none depends on TEST either. QSEL picks the path of madix_iq whose selects reach TPAD, so in test mode exactly one path's selects are on. madix ties QSEL low inside, which leaves its I-path selects as they were and its Q-path outputs unused.

.. list-table::
   :header-rows: 1

   * - Output
     - Function
     - Drives
   * - awake, awake_b
     - EN and its complement
     - the power-down switches in bias and lo_buffer
   * - hold, hold_b
     - EN and TEST, and its complement
     - the LO buffer tail and the gate_n hold switches of both paths
   * - sel_rep, sel_rep_b
     - EN and TEST and not QSEL and not TSEL
     - the transmission gate from the I path's test replica to TPAD
   * - sel_cm, sel_cm_b
     - EN and TEST and not QSEL and TSEL
     - the transmission gate from the I path's IF common-mode sense to TPAD
   * - sel_rep_q, sel_rep_q_b
     - EN and TEST and QSEL and not TSEL
     - the Q path's replica gate (madix_iq)
   * - sel_cm_q, sel_cm_q_b
     - EN and TEST and QSEL and TSEL
     - the Q path's common-mode gate (madix_iq)

The testbench (``tb/test_ctrl_tb.sv``, run by ``tb/run.py``) checks the RTL and the netlist that the analog benches simulate against its own reference model over every pair of input vectors, with EN, TEST, TSEL and QSEL each at 0, 1, x and z (131,072 checks), checks that exactly one select is on in test mode and none otherwise, and checks that no output is unknown after power-up with EN low or with TEST low. ``flow/run.py`` takes the RTL through the stock OpenROAD flow on sky130hd with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries, a 10 ns virtual clock with 2 ns port budgets and a 5 % derate, times the routed design one corner at a time, runs the testbench on the routed netlist with the kit's cell models, and checks that ``cells/test_ctrl.spice`` is the routed netlist. Every transistor of the controller costs the analog benches about as much simulation time as one of the mixer, so synthesis maps the decode onto inv_1, nand2_1 and buf_1 alone. With nor2_1 allowed as well the flow gave 80 transistors, because each nor2_1 output needed a buffer. The ports are not buffered and placement is not timing driven, because the outputs drive only a few switch gates. The routed netlist holds the 18 cells below, with 52 transistors in all.

.. list-table::
   :header-rows: 1

   * - Cell
     - Count
     - Transistors
     - Drives
   * - sky130_fd_sc_hd__inv_1
     - 10
     - 20
     - awake_b, hold, the four selects, the complements of QSEL and TSEL, and the two path enables inside the decode
   * - sky130_fd_sc_hd__nand2_1
     - 7
     - 28
     - hold_b, the four select complements, and the complements of the two path enables
   * - sky130_fd_sc_hd__buf_1
     - 1
     - 4
     - awake from EN

Figures of ``make logic`` at 78344c3: no failed check and no unknown output on the RTL, the netlist or the routed netlist, no routing violation, and a worst slack of 0.371 ns at the slow corner and 0.135 ns at the fast corner. The CI run at 39a9995 read the same slacks with the controller of 11 cells and 38 transistors that had no QSEL.

I/Q down-converter (madix_iq)
-----------------------------

madix_iq places two matched madix paths on one pair of RF pins, with the Q path driven by the quadrature LO. Each path runs at twice madix's impedance (mixer_core_iq: six tail units, 24 um switches in six 4 um fingers, five load units, 4 pF of RF coupling, half the LO coupling, twice the gate-bias resistance), so the pair presents madix's 100 ohm differential and each path keeps madix's gain and current density. Each path has its own lo_buffer, lo_pair, if_buffer_iq (the drain filter halved to 0.25 pF) and test_mux_iq (test_mux without pull-downs). bias, test_ctrl and pulldowns (EN, TEST, TSEL and QSEL) are shared. The Q path takes both its RF and its LO with swapped polarity, which keeps its output sign and lets the drawn macro mirror it.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - RF_P, RF_N
     - input
     - shared RF input, 100 ohm differential for the pair, AC-coupled inside
   * - LOI_P, LOI_N, LOQ_P, LOQ_N
     - input
     - I and Q LO, each 0 dBm available from 50 ohm a side, the Q LO lagging the I LO by 90 degrees
   * - IFI_P, IFI_N, IFQ_P, IFQ_N
     - output
     - I and Q baseband, each into 2 pF and 10 kohm differential
   * - EN, TEST, TSEL, TPAD
     - as madix
     - one pull-down each, drawn once in pulldowns
   * - QSEL
     - input
     - test path, low I and high Q, pulled down inside by about 100 kohm
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V

Sideband. For an RF tone at f_LO + f_IF the IF phase is the RF phase less the LO phase, so with the Q LO lagging the wanted Q output leads I by 90 degrees and the wanted tone sits at -f_IF in I + jQ. The phase error is θ = phase(Q) - phase(I) - 90 degrees, g is the Q-to-I gain ratio, and the image rejection ratio is IRR = (1 + 2g cos θ + g²)/(1 - 2g cos θ + g²). A pair read with the opposite convention gives the same magnitude with a negative sign, which is how the fault q_outputs_swapped is caught.

Every value below comes from the whole ``.ci/run`` in a fresh clone of commit bae84f9 (signoff/madix_iq.toml, SIGNOFF PASS, 8 of 8 rows and 1 of 1 fault), with every block simulated from its merged extraction and estimated wire loads on the routes between blocks (45 fF on each RF pin for the route to both cores).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - Bench
   * - Conversion gain, each path, channels 1 to 3 (dB)
     - at least 0
     - 6.10
     - 6.70
     - 5.40
     - 6.77
     - iq_function
   * - Channel-2 gain imbalance Q less I (dB), printed only
     -
     - -0.003
     - -0.006
     - -0.007
     - -0.002
     - iq_function
   * - Channel-2 phase error (degrees), printed only
     -
     - 0.022
     - 0.063
     - 0.024
     - 0.024
     - iq_function
   * - Shared-port return loss, 3.1 to 4.9 GHz, both LOs running (dB)
     - at least 10
     - 11.39
     - 11.39
     - 10.85
     - 10.70
     - iq_match
   * - Test-mode prediction error, worse path (dB)
     - at most 1.5
     - 0.11
     - 0.20
     - 0.37
     - 0.18
     - iq_testmode
   * - EN pull-down current with EN high (uA)
     - at most 20
     - 11.19
     - 9.40
     - 8.87
     - 14.34
     - iq_enable

At the corners the two paths are one netlist, so the imbalance and the phase error above are numerical residues. Under mismatch (16 fixed-seed samples at tt, iq_isolation, tones at 20, 60, 140, 200 and 260 MHz above the LO, 100 ns settling and a 50 ns window) the image rejection reads 46.96 to 70.30 dB (row iq_image_rejection, at least 30 dB, worst at sample 9) and the worse path's LO-to-IF isolation 72.05 to 81.40 dB (row iq_lo_if_isolation, at least 40 dB). At tt both paths draw 23.05 mA with both LOs running (row iq_supply_current, at most 24 mA), most of it in the two full-size LO buffers, and 0.129 uA with EN low (row iq_powerdown_current, at most 2 uA). The drawn mixer_core_iq alone reads 10.90 dB of return loss into 200 ohm at ff_cold (core_iq_return_loss in the core configuration). The shared port is the thinnest row at 0.70 dB of margin, with the bottom-plate capacitance of the RF coupling and the source-node wiring as its limits (the design notes, Shared RF port of madix_iq).

Test mode works as in madix, with QSEL choosing the path whose replica and common-mode sense reach TPAD. The formula is madix's, with its own constants fitted to both paths of madix_iq (``python3 -m madix.fit_testmode --design madix_iq``, written into ``madix/testmode_iq_constants.py``): offset 15.0113 dB, temperature coefficient -0.702881 on 20 log10(T / 300.15 K) and supply slope 1.74993 dB/V. No constant is trimmed per part. The fit ran on the schematics of the new cells, whose gain read about 0.2 dB above the drawn ones, which is most of the error in the table above.

The Verilog-A model is a single path. A system simulation takes madix_iq as two instances of the model, each with twice madix's input resistance, on one RF port, one of them driven by the lagging LO.

Sweeps outside CI
-----------------

``make lo_power`` ran the gain bench with the LO from -3 to +3 dBm at tt and ss_hot, once, in the working tree of commit be76495, whose cells and layouts are those of 32faa66, with the drawn blocks simulated from their merged extractions. Every point met the gain row. From -3 to +3 dBm the gain rises by 0.147 dB at tt and by 0.077 dB at ss_hot, where it stays within 0.003 dB from +1 dBm up. The run predates the cubic resampling of the spectrum (commit abf407c), which reads the gain deck at tt 0.015 dB lower at the gain bench's 5 ps maximum step.

.. list-table::
   :header-rows: 1

   * - LO power (dBm)
     - -3
     - -2
     - -1
     - 0
     - +1
     - +2
     - +3
   * - Gain at tt (dB)
     - 6.069
     - 6.102
     - 6.131
     - 6.157
     - 6.179
     - 6.199
     - 6.216
   * - Gain at ss_hot (dB)
     - 5.508
     - 5.541
     - 5.562
     - 5.575
     - 5.583
     - 5.586
     - 5.585

.. image:: plots/gain_lo_power.png

``make mismatch SAMPLES=64 JOBS=4`` ran isolation, ripple and the test-mode prediction with 64 fixed-seed mismatch samples at tt, once, in a fresh clone of commit be76495, with the drawn blocks simulated from their merged extractions. signoff sim exited 0, every sample met every row, and ``doc/sweeps.py`` wrote the summary (build/mismatch/summary.txt) and the histogram below from that run's values.csv. The first 16 samples have the same draws as the 16 of the CI run at 2b7473c, whose isolation, ripple and test-mode benches are those of be76495, and read the same figures.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Samples
     - Worst
     - Mean
     - Sigma
     - Beyond the limit
   * - lo_if_isolation
     - isolation.lo_if_db
     - at least 40 dB
     - 64
     - 71.41 dB (sample 1)
     - 81.54 dB
     - 2.67 dB
     - 0
   * - lo_rf_isolation
     - isolation.lo_rf_db
     - at least 45 dB
     - 64
     - 46.63 dB (sample 18)
     - 54.49 dB
     - 2.93 dB
     - 0
   * - rf_if_isolation
     - isolation.rf_if_db
     - at least 46.3 dB
     - 64
     - 54.77 dB (sample 34)
     - 59.74 dB
     - 3.33 dB
     - 0
   * - supply_rejection
     - ripple.psrr_db
     - at least 30 dB
     - 64
     - 61.93 dB (sample 27)
     - 73.11 dB
     - 9.06 dB
     - 0
   * - test_prediction_mismatch
     - testmode.cg_error_db
     - at most 1.5 dB
     - 64
     - 0.446 dB (sample 37)
     - 0.151 dB
     - 0.106 dB
     - 0

The same run's test-mode bench gave 0.089 dB at tt, 0.076 dB held out (tt, 85 C, 1.62 V) and 0.117 and 0.110 dB at the typical temperatures (-40 and 85 C). Against the 16 samples of the CI run at 2b7473c, the 64 samples bring the worst LO-to-RF isolation down from 49.43 to 46.63 dB, 1.6 dB above its limit, and the worst test-mode prediction error up from 0.349 to 0.446 dB. The worst RF-to-IF isolation moves from 54.99 to 54.77 dB and the worst supply rejection from 62.09 to 61.93 dB, and LO-to-IF isolation keeps its worst case at sample 1. Both runs predate the cubic resampling of the spectrum (commit abf407c), which reads the gain deck at tt 0.061 dB lower at a 10 ps maximum step and 0.193 dB lower at 20 ps. With the cubic, the CI run at 39a9995 reads a worst supply rejection of 61.90 dB and a worst test-mode prediction error of 0.409 dB over its 16 samples (Characteristics).

.. image:: plots/mismatch.png

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
     - Main values at tt, and their source
   * - mixer_core (drawn)
     - quad of nfet_01v8 48/0.15 um with 12 fingers, 250 ohm tails (twelve 3 kohm res_high_po units), 281 ohm loads, 8.2 pF RF coupling (four MIM squares a side), 1 pF LO coupling and 15 kohm gate-bias resistors
     - 1.46 mA a side with the LO off, 1.91 mA running (gain bench, CI at 39a9995)
   * - lo_pair (drawn)
     - CML pair 40/0.15 um with 150 ohm res_high_po loads
     - tail current from lo_buffer
   * - lo_buffer (drawn)
     - input coupling and gate bias of the pair, the 92-finger tail set by v(nbias) across a 14 kohm res_high_po through a small amplifier loop, hold by a transmission gate and a pull-down on the tail gate, power-down switches that hold the tail gate at VSS and the amplifier output and the pair's gate bias at VDD and open the gate-bias replica
     - 5.55 mA into the extracted lo_pair at channel 2 (lo_drive bench at tt, CI at 39a9995)
   * - if_buffer (drawn)
     - nfet_01v8_lvt source followers 200/0.15 um on nfet sinks of 20 nbias units, common-mode filter of 0.5 pF MIM on each core IF node and 2 pF on each output
     - 2 mA a side by design (20 units of the 100 uA nbias reference); -1.51 dB at 264 MHz (follower bench at tt, CI at 39a9995)
   * - bias (drawn)
     - cascoded constant-gm reference with res_high_po R_B and start-up, gate-bias replica of one twelfth of a half fed with 120 uA, nbias reference of 100 uA, MIM decoupling, power-down switches that hold the pfet mirror gate at VDD and the core, nbias and vgb at VSS, cut the start-up pull-up and hold its output low
     - 0.38 mA, 118.9 uA into the gate-bias replica (bias_currents bench at tt, CI at 39a9995)
   * - test_mux (drawn)
     - test replica of one sixth of a half (16/0.15 um over two tail units), IF common-mode sense resistors of eight load units a side, two transmission gates to TPAD, the gate_n hold switch and the switch that grounds the gate_n bias resistor in hold, pull-downs on EN (about 140 kohm), TEST and TSEL
     - no current in normal mode
   * - test_ctrl
     - buffer of EN and decode of TEST, TSEL and QSEL (``rtl/test_ctrl.sv``) in 18 sky130_fd_sc_hd cells (52 transistors), written into ``cells/test_ctrl.spice`` from the routed netlist by ``flow/spice.py``
     - normal mode whenever EN is high and TEST is low
