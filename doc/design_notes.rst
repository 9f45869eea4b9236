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

IF output headroom
------------------
With nfet_01v8 followers of 100/0.15 um the IF outputs sat at 0.42 V at tt and 0.23 V at ss_hot, 13 mV above the sinks' vdsat of 0.22 V, and at the troughs of the gain bench's own signal the sinks were 60 mV into triode (gain bench, ``sink_margin_v``). The followers are now nfet_01v8_lvt of 200/0.15 um, which lowers their gate-source voltage by about 0.13 V. The outputs sit at 0.37 V at ss_hot and the troughs keep 71 mV above vdsat (gain bench on the schematic). Sinks of 1.5 mA were also tried. They gained 17 mV of margin and cost 0.1 dB of gain, so the sinks stay at 2 mA.

Run time of the extracted core
------------------------------
Magic extracts every gate finger as its own transistor, so the quad became 48 instances and the pair 40. A channel-2 gain run at tt (gain bench, commit dced5e4) then took 64 s of CPU against 27 s on the schematic, which by estimate would have put the whole sign-off run past 30 minutes. ``layout/merge_fingers.py`` now writes the project's extracted netlist from Magic's, with each transistor's fingers merged into one instance (w and the junction areas summed, nf the finger count) and every capacitor kept. The same run then takes 29 s, and its gain agrees with Magic's own netlist within 0.001 dB (6.636 against 6.637 dB).

Stability bench
---------------
Opened at the gate of xm1 with every other loop closed, the cascoded diode of the bias core gave a loop gain of -2.9 at DC, because without xm1 the rest of the core is a positive loop above unity. The bias loops are now measured as a chain, the cascoded diode with the core and the cascode bias held open, the cascode bias with the core held open, then the core. A held loop is opened by adding its own voltage-injection run in proportion, which is exact for the linear circuit. The off start-up loop failed the check that a sweep starts on its DC plateau, because its gain at 1 kHz is coupling through xsu3's gate-drain capacitance, so that check applies only to a loop at or above unity at the first point. ngspice restarts its ``rusage time`` count at every ``reset``, so the bench adds one reading for every run.

Drawn core
----------
A met4 strap to the first LO coupling capacitor touched its via3 column only at the edge, and LVS reported one cap_mim_m3_1 top plate missing from gate_p. The tap-ring corners first had overlapping mcon cuts (ct.1, ct.2, mcon.2), and a met4 strap sat too close to a capacitor's top plate (met4.2). All three were mended in ``layout/core.py``. Magic counts the met4 top plate over the capm as met4-to-met3 wiring, which adds 363 fF from each source node to its RF pin, in parallel with the 8.2 pF coupling capacitor. A ladder of met4 strips in place of the sheet raised that figure to 454 fF, so the sheet stays.

The first drawing tied the tap rings of the loads and of the gate-bias resistors to vss only through the substrate. Each ring now has a metal link to the vss bar. The sa and sb tail buses first ran 0.3 um apart, which gave 14.5 fF between the two source nodes. At 1.2 um apart the figure is 10.4 fF (``signoff extract signoff/core.toml mixer_core``), and the drawn core's return loss at ss_hot rose from 11.13 to 11.34 dB (core_match bench). When the tail array moved down to make that room, its psdm was left behind (KLayout psdm.1), and it now moves with the array. Drain strips with met1 only under the IF tracks cut each source-to-IF coupling by 2.7 fF but raised sa to sb by 2.6 fF, because the drain met1 had shielded the two source nodes from each other, so that change was not kept.

Test-mode prediction under mismatch
-----------------------------------
The formula fitted before weighted the headroom reading 3.3 times as strongly as gm R_L does, so the readings' own mismatch reached the prediction amplified. With 16 mismatch samples at tt its worst error was 1.76 dB while the simulated gain moved by a sigma of 0.02 dB. The formula now takes the headroom with weight one and the replica current at -10 dB a decade, the slope of gm/I of a 48/0.15 um switch at its held density, and fits only an offset, a temperature slope and a supply slope. The same 16 samples then give at most 0.25 dB. A shift of vgb by 15.5 mV moved the held current by 3.1 % and the gain by only 0.008 dB, so most of what error is left comes from the gate-bias replica's own offset, which moves both readings and not the gain. A test replica of one third of a half or larger read I_rep 6 to 8 % low at ss_cold, because its current dropped 0.6 to 0.8 V across the pad's transmission gate. The replica is one sixth of a half, which drops 0.31 V and reads about 2 % low.

The post script first computed the prediction before it printed the simulated gain, so constants of an older form of the formula stopped every fit run before it gave its gain. The gain is now printed first, and the fit takes it from the waves with the post script's own gain window. A fit run at a corner also ran the mismatch row's 16 samples, so the fit passes ``--samples 0``. Decks copied out of a run folder and run in plain ngspice lacked signoff's ``set ngbehavior=hsa`` and found another operating point (1.417 V against 1.437 V of common mode), so such diagnostic runs need the same set lines.

Model bench
-----------
The first planted slip for the model gave the IF sinks 0.4 um fingers (w=16 with nf=40). No nfet_01v8 bin covers that width, so ngspice stopped with no model and the row had no figure at all. Sinks ten times too long (l=5) moved the model's IIP3 only from 5.2 to 1.5 dBm at tt, because the follower stage still compressed only 0.11 dB at the sweep's top level. The fault kept is the sink drawn with the nbias reference's own size (about 100 uA a side). That fault puts the follower stage first in compression, at 2.7 dB at the top level, and the IIP3 at -10.4 dBm at tt and -10.8 dBm at ss_hot (``signoff sim`` of a patched copy, model bench at tt and ss_hot).

The model's IIP3 is below the intercept of the transistors' own two-tone run at -20 dBm at every corner, by 0.57 dB at ff_cold and 1.09 to 1.21 dB at the others (model bench in the CI run at commit 1f81d9c). The cubic term is fitted to the single-tone compression sweep, where the fifth and higher orders add to the compression, so the model errs on the low side. The sweep stops at -15 dBm a tone, because at ss_hot the IF sinks are then only 11 mV above their vdsat at the signal's trough. ``signoff sim`` with ``--corner`` also runs the iip2 row's 16 mismatch samples at that corner, so runs while working pass ``--samples 0``.

Test controller flow
--------------------
The stock flow buffered every port with a delay cell (clkdlybuf4s15_1), which would have switched the test_mux gates slowly, so ``BUFFER_PORTS_ARGS`` names buf_2. A 40 um die failed the power grid generation, so the die is 50 by 50 um. signoff refuses a command bench that lists a cell and never reads $SIGNOFF_NETLIST, so the testbench also runs on the test_ctrl of the judged netlist, turned into structural Verilog with the kit's cell models.

Plot package in CI
------------------
.ci/run installed numpy, pytest and klayout but not matplotlib, which doc/sweeps.py imports at its top and tests/test_sweeps.py loads. CI passed only on a machine that already had matplotlib, and on a fresh machine the 64-sample ``make mismatch`` stopped at its plot step after its simulations. .ci/run now installs matplotlib with the other packages.

CI time
-------
The whole ``.ci/run`` at commit 79a6fa9 took 1,869 s (31 minutes), over the aim of 30 minutes, with the same cells and layout that took 1,563 s at 124740f. Every bench took about a third more CPU than at 124740f (the model bench 181 s a run against about 135 s), so the cause was the host's speed that day and not the benches. Nothing was changed for it: the next whole run, at 1f81d9c, took 1,673 s (28 minutes). The margin is about two minutes on this host, and ripple (16 samples of about 230 s of CPU) and the model bench (20 runs of about 170 s) are where time would be taken back first.

IF common mode at twice the LO
------------------------------
The source nodes follow the higher quad gate, so the core drains carry a common mode at 2 fLO that the differential IF load does not filter. The gain bench read 62.3 mV of it on the IF pins at tt, and 80 ns runs with the RF tones on read 82.3 mV at ff_cold. Capacitance on the core drains alone was not enough: 0.5 pF a side left 20.0 mV at tt, and 1 pF a side left 12.1 mV at tt and 17.5 mV at ff_cold while it cost about 1.2 dB at 264 MHz against the 280 ohm loads. 2 pF on each IF pin alone left 14.6 mV at tt, and 0.5 pF on the drains with 1 pF on the pins left 17.6 mV at ff_cold. The if_buffer now has 0.5 pF on each core drain and 2 pF on each output, which left 10.9 mV at ff_cold in the same short run. In the gain bench at tt the common mode is 5.6 mV at 2 fLO and 1.4 mV at fLO, the gain 6.24 dB against 6.64 dB before, and the sinks' margin at the signal trough grew from 0.30 to 0.37 V.

Power-down of the LO pair's gate bias
-------------------------------------
Holding vb at VDD in power-down keeps the LO off the pair's gate oxide, but vb also feeds the diode-connected replica that sets it, a pair finger over 4.7 kohm to VSS. With vb at VDD that replica drew 96.6 uA in power-down at tt (powerdown bench on a copy without the switch). The replica's resistor now returns to VSS through an nfet on en (4/0.15 um, about 0.1 kohm), which opens the path when EN is low. The whole run at a95d2fe took 4,477 s (75 minutes), with the spec check at 3,893 s and the faults at 502 s. A 60 ns gain run of the commit before the enable (0999377) took 10 to 11 s on this host unloaded, where the run at 1f81d9c had taken 29 s for the whole 350 ns under the full load of CI, so the host ran about twice as slow as then. The rest of the rise comes from the added benches and from the test controller's cells (next note).

Test controller in the analog benches
-------------------------------------
With the enable the flow's netlist grew from 13 to 18 cells, 11 of them port buffers, and a 60 ns gain run at tt took 14.7 s against 10.2 to 11.1 s before the enable. A diagnostic copy with the controller replaced by sources took 7.3 s, so the controller's standard cells cost about as much time as the whole mixer, because each cell holds as many model evaluations as a transistor of the mixer and the mixer's extracted fingers are merged. The flow now buffers the inputs only (``BUFFER_PORTS_ARGS = -inputs``), which leaves 12 cells, and the same run took 13.0 s. The routed netlist then drives the output port awake straight from the EN input buffer, which OpenROAD writes as ``assign awake = net1``. SPICE has no element that joins two names, so ``flow/spice.py`` gives the port's name to the internal net, and refuses an assign between two ports or one net assigned to two ports. These timings are single runs on a host shared with other runs, and vary by about 20 %.

RF tone in the isolation bench
------------------------------
The first cut of the RF-to-IF figure checked only that the tone stood above a floor at the RF pins. With the RF sources at zero amplitude the bench still found something at 4,100 MHz on the RF pins and printed an RF-to-IF isolation of about 10 dB instead of failing. The tone is now also checked at the source nodes, where it must be the sources' whole signal, and a run with the sources off fails.

Noise estimate with the IF filter
---------------------------------
The frozen-switch noise estimate rose from at most 11.05 dB (1f81d9c) to at most 16.26 dB (ss_hot, a95d2fe) when the IF common-mode filter was added. The estimate reads the output at the RF frequencies, where 2 pF on each IF pin attenuates the frozen gain, so the filter counts against the estimate although the running mixer's signal leaves at baseband. The stretch row is still met, and no run has separated the two effects.

Scaled numbers in the bias block's extraction
---------------------------------------------
Magic writes a perimeter of 1,000 um or more with a scale suffix (``ps=1.03324k`` on the bias block's pfet mirror rows), and ``layout/merge_fingers.py`` refused it as not a number, so ``make extract`` stopped at the bias block. The script now reads SPICE's scale suffixes (f to meg), and a test covers them.

Latch-up taps in the LO buffer
------------------------------
The first drawn lo_buffer had only its substrate ring, and Magic's LU.2 rule (n diffusion within 15 um of a p tap) failed on the OTA input pair in the middle of the nfet band. A p+ tap strip with li and met1 now runs under that band.

Slipped layouts and the extraction match
----------------------------------------
The faults swapped_hold_gate and sink_reference_size patched the schematics of lo_buffer and if_buffer, which are no longer simulated once those cells are drawn, and so does startup_cut_on_en for bias. Moved into the layout scripts alone, each slip drew and passed DRC, but ``signoff extract`` writes no netlist for a layout that fails its match, so the build step stopped and no bench would have run on the slip. Each fault's patch now makes the slip in the layout script and the same change in the schematic, and its build step (``make extract``) redraws, re-extracts and merges the fingers, so the benches simulate the slipped layout. LVS of the unpatched layout against its schematic is what catches such a slip in a real design, and the core configuration's tail_unit_wrong_side fault covers that path.

Threads of each ngspice run
---------------------------
The decks never set num_threads, and ngspice 45 as installed runs its device evaluation on two OpenMP threads by default. A gain deck of the a95d2fe run took 83.6 s of wall time and 163.7 s of CPU with the default, and 110.8 s of wall time and 110.2 s of CPU with ``set num_threads=1`` (plain ngspice, two runs side by side on an otherwise idle host). Under CI's eight runs at once the second thread only adds CPU, so every deck and every command bench's deck now sets one thread.

Unnamed nodes in the start-up window
------------------------------------
The start-up bench dropped every node whose name held '#' when it handed the ramp's final state to the gain window. That also dropped the internal nodes of the test controller's kit cells (like a_61_75#), which then started the window at 0 V, and it would have dropped any unlabelled net of a drawn block in the same way. The bench now carries the kit cells' inner nodes, which ngspice's .ic accepts, leaves out only the models' own internal nodes (m.*), and fails on a net of a listed cell that its layout left unnamed.

Build step of a moved fault
---------------------------
In the whole run at 097c148 the faults check missed startup_cut_on_en. Its patch slips the bias layout script and the schematic together, but its entry in signoff/madix.toml had no build step, so the copy kept the unpatched bias extraction. signoff found that extraction no match for the patched schematic and the powerdown row gave no value, which the check does not count as a catch. The entry now has ``build = "make extract"``, as swapped_hold_gate and sink_reference_size have.

CI time with every block drawn
------------------------------
The whole ``.ci/run`` at 097c148 took 7,597 s (127 minutes), against 4,477 s at a95d2fe and the aim of 45 minutes. The spec check alone took 6,368 s. Every run kept to one ngspice thread, and the machine's load average stayed near 8. A gain run at tt that took 110 s of analysis time on a lightly loaded host took 220 to 303 s in CI, and one ripple sample took about 955 s, so the eight cores give far less than eight times one core's throughput. A gain run at tt took 110 s of analysis time with lo_buffer still a schematic and 150 s with every block extracted, the second with more of the host busy, so the extraction's own share was not separated. Two changes of solver were tried on the gain deck at tt under CI's load: KLU gave identical printed figures in 336 s against 351 s, and device bypass took 323 s but moved the running tail current by 0.7 %, so neither was adopted. The bench contents were left as they are, since the locked rows set their sample counts and windows.

CI time-out at the landing
--------------------------
The landing's CI of 939574f did not finish within the 7,200 s that CI allows, and the two whole runs here had taken 7,597 s (097c148) and 8,429 s (eff7599). Three things took most of the time. Every LO bench ran at a 5 ps maximum step. 20 of the 76 drawn transistors were dummies with all four terminals on one rail, which ngspice still evaluated at every iteration. The model bench also ran its 400 ns compression sweep at each of its 16 mismatch samples, where only the iip2 row is judged. The LO benches other than gain now run at 10 ps (see Time step), the finger merge leaves out the shorted dummies, the 100 us start-up ramp runs at a 10 ns maximum step, and a sample of the model bench skips the sweep and fits no cubic term. With the dummies left out, the gain deck at tt read 6.15664 dB, the same as in the whole run at eff7599. No row, sample count, window or stimulus was changed, but the fixed-seed samples are new draws (see Time step). The whole ``.ci/run`` at 9da8623 then took 3,556 s (59 minutes), its madix spec check 2,653 s against 7,094 s at eff7599 and its faults check 486 s against 878 s.

Time step
---------
The gain deck at tt, run by ``signoff sim`` with the maximum step edited in a scratch copy, read 6.1566 dB at 5 ps, 6.2031 dB at 10 ps and 6.3429 dB at 20 ps, in 159.8, 82.7 and 49.5 s of analysis time. The differences go as the square of the step, as the trapezoidal rule's do, so the zero-step figure is about 6.141 dB. A 5 ps step therefore reads 0.016 dB high and 10 ps reads 0.062 dB high. The gain row keeps 5 ps. Every other LO bench and the model bench's transistor runs take 10 ps, which is 25 points a period of the channel-2 LO, and the model's own deck keeps 5 ps. Most of those differences turned out to be the spectrum's linear resampling and not the step (section Linear resampling of the spectrum).

Single runs at tt on the new step (``signoff sim`` on the working tree of 9da8623) are compared here with the whole run at eff7599. Function read 6.1754 against 6.1392 dB, startup 6.1925 against 6.1540 dB, hop_settling -69.26 against -69.12 dB, wakeup 0.0255 against 0.0063 dB, iip3 5.4686 against 5.4747 dBm and model_agreement 0.0156 against 0.0204 dB.

The mismatch samples moved far more (iip2 at sample 1 read 58.49 against 59.61 dBm, supply_rejection at sample 1 73.88 against 81.50 dB), and the step is not the cause. The isolation bench at 5 ps on the new netlists read lo_if_isolation 71.36, 82.51 and 80.94 dB at samples 1 to 3, against 71.41, 82.56 and 80.99 dB at 10 ps in the whole run at 9da8623, and an IF offset of -1.812 mV against -1.811 mV at sample 1. The kit draws each device's mismatch in netlist order, so leaving out the 20 dummies gave every fixed-seed sample a new draw. Sample figures of runs before 9da8623 belong to other draws and are not compared with later ones. The 100 us start-up ramp at a 10 ns maximum step ended within 23 uV of its 1 ns run on every one of its 654 node voltages, in 16.1 s of analysis time against 236 s.

Noise estimate through each source's path
-----------------------------------------
The frozen-switch noise estimate read 13.77 dB at tt and 16.69 dB at ss_hot in the whole CI run at 9da8623, against at most 11.05 dB before the IF common-mode filter (1f81d9c). It referred the whole output noise to the input through the frozen circuit's gain at the RF points (3.98 to 4.224 GHz). The drain-node filter, the IF buffer's 0.5 pF on each core drain and 2 pF on each IF pin with the followers between them, passes the drains' signal 28.5 dB (tt) and 31.9 dB (ss_hot) less at 4,224 MHz than at 264 MHz. The followers' and sinks' noise enters after that filter and leaves the running mixer at the IF, where the signal meets the filter at its IF loss, so the estimate counted the filter against them. Referred that way in the runs below, the sources after the switches add 15.9 (tt) and 33.4 (ss_hot) times the source's noise at the worst point, and those ahead of them 2.42 and 3.48.

The bench now asks ngspice for each device's own output noise (the summary argument of ``noise``), runs ``.noise`` at the RF points and at the IF points of the band (20 to 264 MHz, point for point), and runs an ``.ac`` of a differential test current at the core drains at both sets of points. ``madix.noise`` places each device by its cell and its nets in the judged netlist: the switches, tails and gate bias (with the bias block's devices on vgb) ahead of the switches, taken at the RF through the frozen gain; the loads, followers, sinks and the bias block's devices on nbias after them, taken at the IF through the frozen gain times the test current's transimpedance at the IF over the one at the RF. The bias core feeds both and is counted on both paths (under 1e-6 of the source's noise). A device that no rule places, or one that the judged netlist does not hold, stops the measurement, and so do device densities that do not add up to the total. The loads' noise enters at the drains as the test current does, so it must refer the same at both frequencies; it agrees within 1e-4 dB, and the script fails beyond 0.1 dB.

``signoff sim`` at the working tree of 32faa66 now reads 7.82 dB at tt and 9.00 dB at ss_hot, both worst at 264 MHz. The same runs print the old referral of their RF run (nf_dsb_all_rf_db), 13.77 and 16.69 dB as in the CI run. The sources ahead of the switches add the same 2.42 and 3.48 as before (the switches 2.21 and 3.27 of it), and those after them 1.48 and 1.96 (the loads 1.00 and 1.24, the followers 0.29 and 0.45, the sinks 0.19 and 0.27). ss_cold and ff_cold read 6.85 and 6.41 dB in the same way, against 13.41 and 10.41 dB. The figure is still an estimate with the switches frozen, and no periodic noise analysis was run.

Wake-up bench at a coarse step
------------------------------
The wake-up bench ran its 1.3 us transient and its 350 ns run with EN high throughout at a 10 ps maximum step from time zero. It is now a command bench (``madix/wakeup.py``) that splits each run at 3 ns before its gain window. The first part runs from time zero at a 100 ps maximum step, with ``trtol=200`` so that truncation control never cuts it. It keeps the IF and RF pins and the EN current at every point and every node voltage at its end. The second part starts from those voltages (``.ic`` with ``uic``, as in the start-up bench) and runs through the window at 10 ps, with the LO and RF sources delayed by minus the hand-over time so that they keep their absolute phase. The parts are joined on the time of a single run into ``wakeup.raw`` and ``awake.raw``, which ``madix.post.wakeup`` reads as before. The run with EN high throughout takes its window start from its own constant (``WAKEUP_SETTLE_S``, 100 ns) rather than from the settling time of the other benches. The coarse part does not resolve the LO (2.5 points a period) and only carries the slow nodes. In a trial with a 10 ns lead at tt the differential IF met the single run's within 10 uV 1 ns after the hand-over, and the woken gain taken from the simulator's own samples (see below) agrees with the single run's within 0.0003 dB at tt and 0.0015 dB at ss_cold.

The gain reading depends on where ngspice's points fall in the window. ``madix.spectrum`` interpolates linearly onto a grid at the window's mean step, and a 4.2 GHz tone taken halfway between two 10 ps points loses 0.077 dB. In the single run the breakpoint at the end of the EN edge restarted the step (1, 2, 4 and 8 ps), so every later point lay 5 ps off the windows' 10 ps grid. Against a transform of the simulator's own samples (6.1418 dB in both runs at tt) the settled window then read 0.076 dB high, and the woken one, whose last point fell inside the window and added a point to its grid, 0.051 dB high. That alone made cg_error_db read 0.0255 dB. The fine part places EN's flat corners 2 and 1 ns ahead of the window, so that its points lie as in the single run, and both joined records end inside their windows. Both gains now read like the old woken one. With the points on the grid instead, cg_woken_db would have read 0.051 dB lower than before.

.. list-table::
   :header-rows: 1

   * - figure
     - tt, before
     - tt, now
     - ss_cold, before
     - ss_cold, now
   * - cg_woken_db
     - 6.1927
     - 6.1929
     - 6.5887
     - 6.5902
   * - cg_settled_db
     - 6.2182
     - 6.1926
     - 6.6144
     - 6.5894
   * - cg_error_db
     - 0.0255
     - 0.0003
     - 0.0258
     - 0.0008
   * - en_pulldown_ua
     - 11.194
     - 11.194
     - 9.4021
     - 9.4021
   * - ngspice CPU (s)
     - 354.3
     - 155.6
     - 397.7
     - 184.2

"Before" is ``signoff sim`` at the working tree of commit 32faa66 and "now" is ``signoff sim`` at the working tree of commit 32faa66 with the new bench, each pair run side by side on a host shared with other runs. The CPU time is the sum of every analysis time in the bench's logs. It depends on the host's load, and the old bench alone took 354 to 511 s at tt in four runs there. In Newton iterations (``rusage all`` on copies of the decks at ss_cold) the new bench does 43 % of the old one's work, 235,000 against 548,000.

Simulation time
---------------
The whole sign-off of commit 32faa66 summed 22,387 s of ngspice analysis time (every "Total analysis time" in its logs under build/signoff/) in a whole ``make check`` in a fresh clone on this host, run four benches at a time beside other simulations. The largest parts were ripple (6,899 s for 16 samples), the model bench (4,532 s), wakeup (2,598 s), testmode (1,998 s), the core configuration's match on Magic's own netlists (1,203 s), startup (1,141 s) and the faults (1,295 s). The whole ``.ci/run`` of commit 2b7473c, in a fresh clone with an empty HOME and four benches at a time beside the 64-sample mismatch sweep, summed 13,599 s, which is 0.61 of 32faa66's. The aim of half was missed then, and the second pass below meets it. The host's speed moves with what runs beside a bench, by up to a fifth for one bench (match took 18 % more and isolation 9 % less with unchanged decks), but the benches whose decks did not change (isolation, current, match, hop, powerdown) took 1,577 s together against 1,596 s, so the two runs saw about the same host. The gain bench took 849 s against 704 s although its runs are a sixth shorter, which is that spread. The commit after 2b7473c gives the model alone its 100 ns two-tone window back (below), which costs about a second a run. The whole ``.ci/run`` of 9ee4271, which holds that change, ran alone on the 8 cores in 1,979 s and summed 12,092 s (0.54), but its unchanged benches took 1,344 s against 1,596 s, so that host was about a sixth faster than the one that ran 32faa66.

Each change below was compared at tt and at the corner or sample where its row is tightest, against the 32faa66 run, with the tolerances of 0.05 dB for gain and return loss, 0.02 dB for the test prediction and 0.5 dB for a ratio with more than 20 dB of margin. No row, limit, corner, sample count, seed, stimulus level or figure's definition changed.

.. list-table::
   :header-rows: 1
   :widths: 12 30 30 28

   * - Bench
     - Change
     - Readings, 32faa66 against 2b7473c
     - Analysis time (s), 32faa66 against 2b7473c
   * - ripple
     - the ripple starts at 100 ns (was 300 ns), 20 ps maximum step (was 10 ps)
     - supply_rejection, judged on the samples only: worst sample (13) 61.99 against 62.09 dB, largest move 0.35 dB (sample 16)
     - 6,899 against 3,100
   * - model
     - one transistor run in parts, two-tone window 50 ns, sweep from 40 ns
     - iip3 5.469 against 5.482 dBm at tt and 3.628 against 3.642 dBm at ss_cold, where it is tightest; model_agreement 0.0249 against 0.0226 dB at ss_hot; iip2, judged on the samples, 50.52 against 50.54 dBm at sample 15, at most 0.10 dB apart at any sample (``signoff sim`` at f0281b1, whose model alone keeps its 100 ns window)
     - 4,532 against 3,564
   * - wakeup
     - 100 ps up to 3 ns before each window, 10 ps through it
     - wakeup 0.0255 against 0.0003 dB at tt and 0.0258 against 0.0008 dB at ss_cold (section Wake-up bench at a coarse step), en_pulldown unchanged (14.335 uA at ff_cold)
     - 2,598 against 829
   * - testmode
     - gain window from 40 ns
     - 0.0896 against 0.0895 dB at tt, 0.2386 against 0.2386 dB at ff_cold, held out 0.3939 against 0.3936 dB, worst sample 0.3490 against 0.3491 dB
     - 1,998 against 1,839
   * - gain
     - gain window from 40 ns
     - 6.1566 against 6.1566 dB at tt, 5.5755 against 5.5755 dB at ss_hot
     - 704 against 849
   * - channels
     - gain window from 40 ns
     - 6.1754 against 6.1753 dB at tt, 5.5945 against 5.5946 dB at ss_hot
     - 411 against 313, the last channel's alone
   * - startup
     - gain windows from 40 ns after the LO
     - 6.1926 against 6.1534 dB at tt, 5.6100 against 5.5709 dB at ss_hot, and 6.5771 against 6.5063 dB at ss_cold
     - 1,141 against 823
   * - core configuration
     - merged extractions, rusage in the block benches
     - core_return_loss 12.3215 against 12.3406 dB at tt, 11.3795 against 11.3940 dB at ff_cold; lo_gate_swing at most 0.0036 V apart
     - 1,203 against 137
   * - faults
     - swapped_hold_gate aimed at lo_gate_swing
     - caught by gain at -15.40 dB before and by lo_gate_swing now (0.0093 V at ff_cold against at least 0.28 V)
     - 1,295 against 555

The gain reads within 0.0005 dB from a window start at 30 ns to one at 100 ns on the 32faa66 run's own gain waves at all four corners, so every gain window now starts 40 ns after the LO (``plan.SETTLE_S``). The hop bench keeps its amplitude window from the hop's own time, and the wake-up bench's run with EN high throughout keeps its window at 100 ns (section Wake-up bench at a coarse step).

In the model bench each corner and sample is one transient in parts switched by 2 ns envelopes. A corner starts with the compression sweep after 40 ns, so the two-tone part and the small tones follow it after 50 ns each. A sample has no sweep, and its two-tone part still settles for 100 ns from the operating point, because the second-order product that a sample is judged on is under 40 uV. The 8 MHz supply tone starts with the small tones, so that no part of it leaks into the two-tone window. The two-tone window is 50 ns, on the 20 MHz grid of every two-tone product. On the 32faa66 run's own two-tone waves the transistors' IIP2 reads within 0.04 dB whether it is taken over 100 to 150 or 100 to 200 ns at samples 1, 2, 13 and 15. A first cut ran the samples at 20 ps, which moved the transistors' IIP2 from 58.41 to 56.27 dBm at sample 1 and from 61.70 to 63.58 dBm at sample 2, so every part runs at 10 ps. The whole run at 2b7473c also gave the model alone the 50 ns two-tone window. The transistors' IIP2 then moved at most 0.05 dB at every sample, but the model's moved by up to 2.05 dB (sample 4, 66.10 against 64.04 dBm) where its product at -30 dBm is under a microvolt, and by 0.29 dB at sample 15, where the row is tightest. The model alone costs about a second a run, so it keeps its 100 ns window (``signoff sim`` of the model bench at f0281b1 at every corner and sample: the model's IIP2 within 0.10 dB of the 32faa66 run at every sample and its IIP3 within 0.016 dB at every corner).

The start-up bench's windows moved more than the other gain windows, by 0.039 dB at tt and ss_hot and 0.071 dB at ss_cold, lower at every corner. The window now begins 90 ns after the ramp ends, where it began 150 ns after, and at ss_cold the bias has not quite settled then (the 1 us and 100 us ramps read 0.043 dB apart there). The move is inside 0.05 dB at tt and at ss_hot, where the row is tightest, and it errs on the safe side.

The block benches of the core configuration now simulate the same merged extractions as the madix configuration. They did not print their analysis time before, and they do now, so the 32faa66 sum leaves out their lo_drive runs on Magic's own netlists. The fault swapped_hold_gate was aimed at the gain row, which reran the gain bench at 5 ps at every corner. It is now aimed at the LO buffer's own row in the core configuration, where it read 0.0105 V of gate swing at tt against at least 0.28 V (``signoff sim`` of a patched copy) in seconds. The channels bench prints the analysis time of its last channel only, in both commits.

Attempts that did not hold, each run with ``signoff sim`` on a scratch copy at the working tree of this change:

- ripple at 25 ps read 69.09 dB at sample 1 and 65.23 dB at sample 2 against 73.88 and 65.15 dB, and took longer than at 20 ps (266 against 216 s).
- hop at 20 ps read -47.96 dB at tt and -48.42 dB at ss_cold against -69.1 and -59.8 dB, and with the hop at 50 ns in place of 100 ns it read -49.04 and -43.37 dB. Both are the step's and the settling's own error, far outside 0.5 dB.
- ripple with a window of 500 to 700 ns and a least-squares fit of the 1 MHz tone, on the 20 ps waves of samples 1 to 3, read the ripple gain 0.03 to 0.81 dB away from the whole period's transform.
- match at 5 ps read 12.370 and 11.401 dB at tt and ff_cold against 12.375 and 11.405 dB, with 16,008 points against 26,675, but took 81 s against 69 s, so it was not kept.
- the gain bench at 10 ps would read 0.045 to 0.048 dB above 5 ps at the four corners (channels against gain in the 32faa66 run). That is inside 0.05 dB, but the row is the specification's headline, so it keeps 5 ps.

Extraction before the merged netlists exist
-------------------------------------------
Once signoff/core.toml named the merged netlists (``extracted`` keys), ``make extract`` stopped in a fresh copy at its first step, because ``signoff extract signoff/core.toml`` refused a configuration whose extracted files did not exist yet, and they are what the step makes. ``make extract`` now extracts through ``layout/extract.toml``, which lists the six drawn blocks with their layouts and schematics and no extracted keys, and a patched copy of swapped_hold_gate then rebuilt and was caught by lo_gate_swing (0.0105 V at tt, ``signoff sim`` of the copy).

Linear resampling of the spectrum
---------------------------------
``madix.spectrum`` interpolated the simulator's points linearly onto a uniform grid at their mean step before the transform. Between two points dt apart a linear interpolation loses up to 1 - cos(pi f dt) of a tone at f, which is 0.07 dB for 4 GHz at 10 ps and 0.19 dB at 20 ps onto the 15 ps grid that 16 points a period ask for. The RF pins are the reference of every conversion gain while the IF tones lose nothing, so every gain read high, by an amount that depended on where the points fell. Read again from the same raw files, the gain deck at tt gives the figures below.

.. list-table::
   :header-rows: 1

   * - Maximum step
     - linear (dB)
     - cubic (dB)
     - analysis time (s)
   * - 5 ps
     - 6.1566
     - 6.1412
     - 52.5
   * - 10 ps
     - 6.2031
     - 6.1423
     - 27.5
   * - 20 ps
     - 6.3429
     - 6.1496
     - 16.8

The spectrum now takes each grid value from a four-point cubic through the simulator's own points, which reads a 4.06 GHz tone within 0.01 dB at 10 and 20 ps wherever the points fall (tests/test_spectrum.py). Points that follow their neighbour by less than a quarter of the mean step are dropped first, because a cubic through two points a thousandth of a step apart takes their difference as a slope and magnifies the solver's tolerance into the wave. The hop bench resamples both of its runs with the same cubic. At ss_hot the three steps read 5.5602, 5.5601 and 5.5686 dB, so the step's own error is 0.001 dB at 10 ps and under 0.01 dB at 20 ps. The figures come from ``signoff sim`` of the gain deck at its own step and of scratch copies with the step edited, run side by side on this host.

Simulation time, second pass
----------------------------
With the spectrum read exactly, each LO bench was run at a longer step in a scratch copy, side by side with the bench at its old step, both with the cubic resampling (``signoff sim`` at the working tree of abf407c). A bench took the longer step only where it read within the tolerances of the first pass at tt and at the corner where its row is tightest.

.. list-table::
   :header-rows: 1
   :widths: 12 22 40 26

   * - Bench
     - Step
     - Readings, old step against new
     - Analysis time of one run (s), old against new
   * - channels
     - 10 to 20 ps
     - 6.1287 against 6.1337 dB at tt, 5.5481 against 5.5543 dB at ss_hot
     - 30.2 against 15.7 (last channel)
   * - startup
     - window 10 to 20 ps
     - 6.1418 against 6.1495 dB at tt, 5.5594 against 5.5686 dB at ss_hot, where the row is tightest, and 6.4948 against 6.5121 dB at ss_cold
     - 80.6 against 51.5
   * - wakeup
     - fine part 10 to 20 ps
     - 0.00022 against 0.00024 dB at tt, 0.00071 against 0.00064 dB at ss_cold; woken gain 6.1427 against 6.1501 dB at tt
     - 80.3 against 54.0
   * - testmode
     - 10 to 15 ps
     - 0.0288 against 0.0302 dB at tt, 0.1779 against 0.1829 dB at ff_cold, 0.4544 against 0.4518 dB at ff_cold with 85 C and 1.62 V
     - 28.7 against 21.1

Steps tried and not taken:

- gain at 10 ps read 6.1423 against 6.1412 dB at tt and 5.5601 against 5.5602 dB at ss_hot, but the same run's common mode at 2 fLO on the IF pins (if_cm_ripple) read 4.64 against 4.78 mV at tt, 3 % low, and that row has no stated tolerance, so the gain bench keeps 5 ps.
- testmode at 20 ps moved the prediction error at ff_cold by 0.025 dB (0.2032 against 0.1779 dB), over 0.02 dB.
- hop at 20 ps read -50.32 against -69.18 dB at tt and -49.69 against -59.73 dB at ss_cold. The cubic did not change this, so it is the simulator's own error.
- isolation at 20 ps read rf_if_isolation 59.96 against 59.62 dB at sample 1. Its row has 13 dB of margin, so 0.5 dB does not apply, and the bench keeps 10 ps.
- the model bench's transistor runs at 20 ps read iip3 3.809 against 3.698 dBm at ss_cold and iip2 56.24 against 58.16 dBm at tt, so they keep 10 ps.

The test controller cost as much time as the rest of the circuit. A diagnostic copy of the gain deck at 10 ps with the controller's outputs tied to their normal-mode levels took 13.7 s of analysis time at tt against 27.3 s, because each of the controller's 76 transistors is evaluated at every time step like one of the mixer's 56 merged ones. The flow now maps the decode onto inv_1, nand2_1, nor2_1 and buf_1 alone, leaves the ports unbuffered and places without timing-driven repair, which had added buffers on the outputs. The routed netlist holds 11 cells and 38 transistors, with slack of 0.371 ns slow and 0.135 ns fast (``make logic``), and the gain deck at tt read 6.1422 dB in 20.3 s against 6.1423 dB in 28.5 s with the old controller.

A whole ``make check`` of commit 32faa66 and a whole ``.ci/run`` of commit 39a9995, each in a fresh clone with ``JOBS=4``, ran side by side on one 8-core host. Both ended SIGNOFF PASS on both configurations. The 32faa66 run summed 7,284 s of analysis time and the 39a9995 run 3,029 s, which is 0.42. The 39a9995 run finished first, after 17 minutes, and the 32faa66 run spent its last 20 of 38 minutes alone on the host, so the ratio errs on the high side. Each row's worst figure is given beside its bench. Gains read about 0.015 dB lower at 5 ps and 0.06 dB lower at 10 ps in the second run because of the cubic resampling, and the test prediction's error moved with them, since its constants were fitted to gains read linearly. The constants were not refitted, and every test-mode row keeps more than 1 dB of margin.

.. list-table::
   :header-rows: 1
   :widths: 18 46 36

   * - Bench
     - Worst figure, 32faa66 against 39a9995
     - Analysis time (s), 32faa66 against 39a9995
   * - ripple
     - supply_rejection 61.99 against 61.90 dB
     - 2,132 against 676
   * - model
     - iip3 3.628 against 3.708 dBm, model_agreement 0.025 against 0.010 dB, iip2 50.52 against 50.44 dBm
     - 1,315 against 766
   * - testmode
     - test_prediction 0.239 against 0.224 dB, held out 0.394 against 0.452 dB, typical temperatures 0.117 against 0.173 dB, mismatch 0.349 against 0.409 dB
     - 734 against 323
   * - wakeup
     - wakeup 0.0258 against 0.0012 dB, en_pulldown 14.335 against 14.335 uA
     - 669 against 134
   * - core configuration
     - core_return_loss 11.380 against 11.394 dB, lo_gate_swing 0.393 against 0.398 V
     - 470 against 45
   * - startup
     - startup 5.610 against 5.569 dB
     - 328 against 115
   * - gain
     - gain 5.575 against 5.560 dB, gain_fast_hot_low 4.476 against 4.461 dB, if_cm_ripple 8.42 against 8.47 mV
     - 301 against 189
   * - hop
     - hop_settling -59.80 against -59.83 dB
     - 211 against 157
   * - channels
     - function 5.595 against 5.554 dB, function_tt 6.175 against 6.134 dB
     - 139 against 48
   * - isolation
     - lo_if 71.41 against 71.41 dB, lo_rf 49.43 against 49.37 dB, rf_if 54.99 against 55.04 dB
     - 130 against 100
   * - match
     - return_loss 11.405 against 11.405 dB
     - 127 against 92
   * - powerdown and current
     - powerdown_current 0.1282 against 0.1281 uA, supply_current 13.573 against 13.570 mA
     - 50 against 34
   * - faults
     - every fault caught in both (nbias_caps_on_kick is new, swapped_hold_gate moved to the core configuration)
     - 673 against 347


Capacitance on the start-up kick
--------------------------------
No planted fault reached the wakeup row, and its run with EN high throughout now passes through the same coarse part and restart as the run under test, so a slow wake-up would have been seen only through the woken window. The fault nbias_caps_on_kick lands the strap of the nbias decoupling MIMs (2 pF) on the kick spine beside it. The start-up pull-up charges kick at only 1 to 3 uA, so xsu3 starts pulling pgate down late, and in probe decks on the bench's coarse deck the core came up about 0.8 us after EN at tt and 1.6 us after it at ss_cold. The woken window at ss_cold then falls before the bias is up, and the row reads 141 dB against at most 0.5 dB, while tt reads 0.001 dB (``signoff sim`` of a patched copy). Kick must carry nothing beyond its own wiring.

Shared RF port of madix_iq
--------------------------
The first madix_iq runs simulated the new cells as schematics and read the shared port's return loss at 13.48 dB at ff_cold. With the drawn mixer_core_iq and its merged extraction the same bench read 10.70 dB there (``signoff sim signoff/madix_iq.toml iq_match --corner ff_cold`` at bae84f9), worst at 4,900 MHz, close to the 10.5 to 10.8 dB that the plan expected. The drawn core alone into 200 ohm reads 10.90 dB at ff_cold (core_iq_return_loss), against 13.33 dB as a schematic. In scratch copies of the core bench, removing the extracted bottom-plate capacitance of the RF coupling capacitors (35 fF a side) raised it to 12.15 dB and removing the source nodes' wiring capacitance raised it to 11.95 dB, so those two are what the drawn macro's RF route must not add to.

Test-mode constants of madix_iq
-------------------------------
The two test readings of a madix_iq path equal madix's (239.37 uA and 1.4369 V at tt), but its gain does not, and with madix's constants the I path of the first schematic runs read 0.256 dB off at tt. ``python3 -m madix.fit_testmode --design madix_iq`` fits the same formula to both paths at the four corners at both supply ends and at the crossings of crossings/madix_iq.toml, and writes madix/testmode_iq_constants.py (15.0113, -0.702881, 1.74993). Both paths' 20 fitted points are within 0.191 dB and ten held-out points within 0.673 dB, the worst at fast transistors with high passives and 85 C. The fit ran on the schematics of the new cells, whose gain read about 0.2 dB above the drawn ones, so the CI run at bae84f9 with every cell drawn reads 0.11, 0.20, 0.37 and 0.18 dB at tt, ss_cold, ss_hot and ff_cold. A refit on the drawn cells was not run.

Analysis time after a reset
---------------------------
ngspice clears its analysis-time count at ``reset``, so a deck that runs several analyses with ``reset`` between them and prints ``rusage time`` once at the end logs only the last one. The madix_iq decks print it after every analysis. madix's channels and test-mode decks print it once, as they did at 32faa66, so the sums of both commits leave out the same runs (the first two channels, and the test-mode operating points), and the comparison between them holds.

Simulation time of madix_iq
---------------------------
A whole ``.ci/run`` of commit bae84f9 and a whole ``make check`` of commit 32faa66, each in a fresh clone with ``JOBS=4``, ran side by side on one 8-core host. All configurations ended SIGNOFF PASS in both. The 32faa66 run summed 10,143 s of analysis time in 53 minutes and ran its last 15 minutes alone. The bae84f9 run summed 6,686 s in 37 minutes, which is 0.66 of it: 4,767 s for madix, 122 s for the core configuration and 1,796 s for madix_iq, the last 0.18 of the 32faa66 run against its budget of a quarter. madix and the core configuration together took 0.48, against 0.42 at 39a9995, because the controller with QSEL has 52 transistors where it had 38, and the host ran slower than in the earlier pair (53 minutes for the 32faa66 run against 38), so the two ratios are not from one host state.

.. list-table::
   :header-rows: 1

   * - madix_iq bench
     - runs
     - analysis time (s)
   * - iq_isolation
     - 16 samples at tt
     - 557
   * - q_outputs_swapped
     - 16 samples at tt (fault)
     - 499
   * - iq_function
     - 4 corners, 3 channels each at 20 ps
     - 338
   * - iq_match
     - 4 corners at 3 ps
     - 192
   * - iq_testmode
     - 4 corners at 15 ps
     - 173
   * - iq_current
     - tt
     - 22
   * - iq_powerdown
     - tt
     - 13
   * - iq_enable
     - 4 corners
     - 2


Controller size with QSEL
-------------------------
With QSEL the flow first mapped the controller onto inv_1, nand2_1, nor2_1 and buf_1 and gave 22 cells and 80 transistors, because repair placed a buf_1 after every nor2_1 that drove a select, and madix's gain bench took about 47 % longer at tt than with the 38-transistor controller (the same gain, 6.1414 dB, in both). Without nor2_1 the decode is nand2_1 and inv_1 alone, 18 cells and 52 transistors, with the same slack of 0.371 ns slow and 0.135 ns fast (``make logic`` at 78344c3).

Extraction and faults after the I/Q cells
-----------------------------------------
``make extract`` stopped at pulldowns, because ``layout/merge_fingers.py`` refused a subcircuit with no transistor. It now copies a cell of passives alone whole and still refuses one made only of shorted dummies. Two fault patches had to follow the new cells. tail_unit_wrong_side lost its context when layout/core.py drew mixer_core and mixer_core_iq from one scaled function, and was regenerated so that it slips both cores. sink_reference_size changes the sink fingers that if_buffer.py shares with if_buffer_iq, so the patched copy's extraction of if_buffer_iq no longer matched its schematic and ``make extract`` failed LVS. The patch now changes cells/if_buffer_iq.spice too, and its if_buffer extraction is the same as before.
