Design notes
============

Each entry is a failure met while the first cut was built, with its cause and its fix.

Net names that differ only in case
----------------------------------
The first top level named the lo buffer outputs ``lo_p`` and ``lo_n`` beside the pins ``LO_P`` and ``LO_N``. ngspice folds case, so the pins were shorted to the buffer outputs. The 50 ohm lo sources then loaded the CML loads and drew 15 mA, and the supply current read 26.5 mA. The buffer outputs are now ``cml_p`` and ``cml_n`` in ``cells/madix.spice``.

Source-node capacitance and return loss
---------------------------------------
With 60 um switches, 300 ohm tails and 150 fF estimated on each rf pin, the match bench read 10.3 dB at ss_hot. The input was 63 ohm in parallel with about 340 fF a side. Raising the replica current to 160 uA brought the parallel resistance to 52 ohm but left ss_hot at 10.3 dB, because the capacitance, now read as about 370 fF, was what limited the match. The switches now have 48 um with their drains on the outer strips, the tails have twelve 3 kohm units (250 ohm, so the replica ratio is 12), and the pin estimate is taken from the kit's own met3 area capacitance (12.4 aF/um2 over the 4,200 um2 of bottom plate, plus fringe and route, 80 fF). The match bench then read 12.5 dB at ss_hot.

Noise estimate at the if frequency
----------------------------------
The first noise bench ran ``.noise`` from 20 to 264 MHz with the switches frozen. At those frequencies the 8 pF coupling capacitors block the source, so the frozen gain was 14 dB low at 20 MHz and the estimate read 28 dB. The bench now takes ``.noise`` at the rf frequencies of the band, where the coupling capacitors pass the signal as they do in the running mixer. ngspice's ``meas`` does not accept a noise analysis, so the maximum is taken with ``vecmax``.

Control-language details in the benches
---------------------------------------
``channels_ch$ch.raw`` is read by ngspice as the variable ``ch.raw``, so the file name is written ``channels_ch{$ch}.raw``. Vectors made with ``let`` after an ``op`` are gone once a transient makes a new plot, so the held tail current is carried into the running ratio in a control variable.

Bias block
----------
A plain pfet_01v8 mirror needed 1.24 V source to gate at 40 uA (1.34 V at ss_cold), which left no headroom at 1.62 V, so the mirror is pfet_01v8_lvt at low current density. At l=0.15 drain-induced barrier lowering unbalanced the beta multiplier when only one core device had a cascode, so both core nfets sit under lvt cascodes at the same low drain voltage. With a 4:1 ratio the voltage across R_B was 46 mV, which device offsets would upset, so the ratio is 14:1 with R_B as two units in parallel (119 mV). l=1 pfets gave a supply dependence of ±4.3 %, and l=2 brings it to ±2 %. The first start-up pull-up drew up to 2.1 uA for good, and it is now a regular pfet whose gate is on nbias (0.03 to 0.13 uA). An ``op`` finds the running point even without a start-up circuit, so only a ramped transient shows whether the block starts.

LO buffer
---------
The hold switch was first written with its gate and source pins exchanged, which held the tail gate at 0 V in normal mode. pfet_01v8 has a threshold near 0.98 V at tt and 1.10 V at ss_cold, so the amplifier that sets the tail current uses pfet_01v8_lvt. The tail ran at 0.3 V drain voltage against 0.86 V on its diode, which left it 8 % low with a 42:1 ratio, so it has 46 units.

LO buffer hold switch at 1.62 V and -40 C
-----------------------------------------
The tail gate of the CML pair was fed from its diode through a single nfet with its gate on hold_b. At ss_cold that nfet has only 0.74 V of gate drive, so after a 1 us supply ramp the tail gate was still 0.13 V low and the gain 0.6 dB below the gain bench. The switch is now a transmission gate with a pfet_01v8_lvt beside the nfet, and the start-up figure at ss_cold agrees with the gain bench.

Start-up gain window at a coarse step
-------------------------------------
The first start-up bench ran one transient with a 1 ns maximum step, so the gain window after the ramp was left to the truncation-error control. At tt it read 6.73 dB against 6.24 dB from a run at 5 ps throughout. Breakpoints every 5 ps in the window made ngspice shrink its step after each one and ran slower than the fine run. The bench is now a command bench that ramps at 1 ns, hands every node voltage to a second transient as an initial condition, and runs the window at 5 ps. It agrees with the fine run to better than 0.001 dB.

Test-mode formula at passive crossings
--------------------------------------
The first formula had four constants fitted over the four corners at both supply ends. Those corners always pair slow transistors with high resistors and fast with low, so the fit could not tell the two apart, and slow transistors with low resistors at 85 C and 1.62 V were predicted 1.69 dB high. The formula now takes the resistor corner from the ratio of its two readings, and the fit includes one slow corner with low passives and one fast corner with high passives.
