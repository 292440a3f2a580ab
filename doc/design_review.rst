Design review table
===================

This table follows every finding of the reviews so far: the first review of the plan (findings 1 to 12), the second review of the plan (cases R1 to R4), the review of the built stage 1 (cases S1 to S5), the survivors of a random fault draw on stage 1 and its bias block, the review of the two-way pseudo-resistor that answered S1 and S2 (findings P1 onwards), and what the channel on its schematic showed once stage 2 and every bench were built (cases Q1 onwards). For each it gives the failing case, its severity, what the design does about it, and the test or run that covers it now. Where no test or run exists yet, the row says so and the missing part stands in signoff/pending.

The runs named below are these.

``make op``
   ``shasize op`` on the committed design: stage 1 with its bias block at tt, ss, ff and the crossings fast_hot_lo (ff, 70 C, 1.08 V), fast_hot_hi (ff, 70 C, 1.32 V) and slow_cold (ss, 0 C, 1.08 V). It writes reports/stage1_op.md and runs in CI.

``signoff run``
   ``signoff run signoff/channel.toml``, in CI. Its stage-1 rows run the stage1 bench (benches/stage1.sp) on the extracted stage 1 and the extracted bias block, at every corner and again at 0, 37 and 70 C and at 1.08, 1.2 and 1.32 V, so both crossings are included. Its mismatch rows run the same bench on 40 samples at tt, and its start-up rows run benches/startup1.sp at tt, at ss, 0 C, 1.08 V and at ff, 70 C, 1.32 V, each with supply ramps of 1 us and 10 ms.

``make size``
   ``shasize size spec/channel.spec``, which writes design/channel.tcl with the predicted figures and reports/stage1_sizing.md with the pseudo-resistor study, the low-edge budget of the two stages and the pair lengths tried.

``stage1 schematic sweep``
   ``signoff sim signoff/channel.toml stage1 --schematic --corner C`` for C in tt, ss and ff, on the committed design, run outside CI. It includes 40 mismatch samples at each of the three corners. Its output is kept in reports/stage1_schematic.txt. The figures quoted from it are at the temperature and supply named with them.

``channel sign-off``
   The channel rows of ``signoff run``: the benches ac, noise, op, psrr, cmrr, thd, tone, dc, cmfb and startup on the channel's schematic, at tt, ss and ff, and the locked rows with mismatch over 40 samples at tt. The figures quoted are from the run of 2026-12-24 at 07:35 UTC on the committed design, which doc/channel.md tabulates.

``crossing runs``
   ``signoff sim signoff/channel.toml ac noise dc --schematic --corner ff --samples 0 --at temp=70 --at vdd=1.08,1.32`` for the fast-hot crossing, and the same with ``--corner ss --at temp=0 --at vdd=1.08`` for the slow-cold crossing, on the committed design, run outside CI.

``mismatch draw``
   The stage1 bench on the extracted stage 1 and bias block of the committed design, at tt, for 300 mismatch samples (seeds 1 to 300), run outside CI with ngspice directly. It ran before the bench referred its band edges to the passband peak, so its low edges are referred to the 1 kHz gain (69.1 Hz at most).

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - 1
     - Gate current of the thin-oxide pair. Its shot noise, referred through Cin, reached 28 uVrms in the first plan.
     - serious
     - The tables carry the gate current (column ig). The sizing counts gate shot noise and pseudo-resistor shot noise as terms of their own and picks the pair area and current from them. The gate shot noise is PSP's own, its sigs plus sigd columns in the tables, which lie 34% above 2q Ig in power at the stage-1 operating point (doc/predictions.md), and each pseudo-resistor element's noise comes from a .noise run of the element alone. The pair is 105.6/3 um a side at 1.71 uA (30 pA of gate current at tt), and Cin is 80 units, 32.1 pF. Predicted noise by term at tt is in design/channel.tcl (gate shot 1.76 uVrms, pseudo-resistor shot 2.11, total 7.07). The pair sits below the area where flicker and shot noise balance (flicker 4.09 against shot 2.75 uVrms at tt), because from L = 3.5 um (434 um2) up the gate current breaks the pseudo-resistor's fast-hot low edge, and at 2.5 um the noise budget over the corners and crossings is not met at this current (reports/stage1_sizing.md).
     - Unit tests that the table reader takes ig by name and fails without it (tests/lookup.test). The stage1_noise row of ``signoff run`` (the working-tree run of 2026-12-24), whose worst extracted figure is 8.47 uVrms at ff 70 C 1.08 V against its 9.5 uVrms share of the channel's limit, 6.97 uVrms at tt 37 C 1.2 V. The channel's noise bench in the same run: 7.30, 7.57 and 7.54 uVrms at tt, ss and ff on the schematic; the fast-hot crossing figure, 9.20 uVrms, is from the design before the prediction check's sizing (crossing runs, not rerun). reports/noise.md puts the predicted terms at tt beside the bench: 7.41 uVrms predicted against 7.30 measured, with the pair's thermal and flicker noise (3.36 and 4.09 uVrms) and the loads (3.80) the largest terms, gate shot noise 1.76, pseudo-resistor shot noise 2.11, the CMFB none to first order and stage 2 2.20 uVrms at the channel input. Unit test noise-3.1 holds the bench within 10% of the prediction. ``shasize check`` (``make check``, reports/predictions.md) holds each of these terms of each stage to its own share of the .noise run at tt, ss and ff: the stage-1 gate shot noise within 0.4% and the pseudo-resistor shot noise within 1% at tt.
   * - 2
     - The gate current leaves through the pseudo-resistor and lifts the OTA input above the output, starving the tail.
     - serious
     - The pseudo-resistor is sized to carry the gate current at every corner and crossing. Its drop reaches 190 mV at slow-cold, above the plan's 100 mV budget (see R1), but the tail keeps 175 mV of VSD there (``make op``) because the common-mode reference is set from the predicted drop at each corner and, being PTAT, sits lower when cold.
     - ``make op`` prints v(input) minus v(output) of the OTA, the pair current and the tail VSD, and fails below 0.1 V of tail VSD. The stage1_tail_vsd row of ``signoff run``, whose least extracted figure is 0.175 V at ss 0 C 1.08 V. ``make op`` also prints the VDS margins of the NMOS loads and cascodes (at least 33 and 31 mV) and fails on a negative one. The channel's dc bench (dc rows of the channel sign-off) gives the tail VSD of each stage at tt, ss and ff: at least 0.217 V (stage 1) and 0.190 V (stage 2), both at ss, against the 0.1 V rows, with drops of 85 to 138 mV (stage 1) and 89 to 111 mV (stage 2). At the slow-cold crossing (crossing runs) stage 2's tail VSD is 0.135 V and its drop 199 mV.
   * - 3
     - The noise gain left out the pair's gate capacitance.
     - serious
     - Cp is read from the tables as cgg plus the overlaps cgsol and cgdol (1.29 pF), and Cin is 25 times Cp.
     - Unit test that the table reader takes cgdol by name and fails on a table without it (tests/lookup.test). The run that holds it is ``shasize check`` (``make check``, reports/predictions.md): the stage-1 pair's thermal noise, referred through the noise gain, lies within 2.6 to 4.0% of the .noise run at tt, ss and ff, and the stage-1 total within 0.8 to 1.5%. Unit test predict-4.3 computes the same thermal noise in closed form from 4kT gamma / gm and the noise gain and holds it within 10% of the run.
   * - 4
     - The pair's gate-drain overlap sits across Cf and is reported apart as cgdol.
     - serious
     - The tables store cgs, cgd, cgsol and cgdol. The Cin count (80 over 5) is picked with cgdol, 5 fF of wiring and the pseudo-resistor's gate capacitance (91 fF at tt) counted across Cf, centred over every corner and crossing.
     - Unit tests on cgdol as above. The run that holds it is ``shasize check`` (``make check``, reports/predictions.md): the stage-1 closed-loop gain in the channel lies 0.9 to 1.9% above its prediction at tt, ss and ff (14.57 V/V against 14.41 at tt) and stage 2's 3.1 to 4.1% above, inside the check's 20% and its 10% aim. A unit test holds the predicted stage-1 gain to the stage-1 bench's .ac at tt within 1% (tests/stage.test, stage-7.2), a listed miss (shasize:miss-stage-7.2).
   * - 5
     - Two values for Cf.
     - minor
     - One unit per stage, 16.3 um a side for stage 1, stated once in design/channel.tcl and read by the netlist and the layout.
     - The netlist and the layout both read stage1.cap from design/channel.tcl.
   * - 6
     - Halving the input width cannot fail the noise row.
     - serious
     - The design is not weakened. shasize predicts stage-1 noise of 7.07 uVrms at W and 8.34 uVrms at W/2 (design/channel.tcl, stage1.noise.half_w_uv), so with 3 uVrms for the rest of the channel the half-width channel is expected near 8.9 uVrms, under the 10 uVrms limit, and the fault to pass unnoticed.
     - reports/noise.md records the predicted channel noise at tt with the stage-1 pair at W (105.6 um, 7.41 uVrms) and at W/2 (8.63 uVrms), both under the 10 uVrms row. The fault itself waits for the channel layout (shasize:fault-half-width).
   * - 7
     - Removing two Cf units moves the gain less than the plan said.
     - serious
     - Five Cf units per side. Worked out in closed form for an ideal OTA whose CMFB holds the output common mode, with inn grounded as in the bench and the overlap, wiring and pseudo-resistor counted, one Cf falls from 2.15 pF to 1.35 pF and the differential gain rises from 14.90 to 18.57 V/V, which is +1.9 dB. The gate common mode moves with the imbalance, so the shift is less than the mean of the two sides' gains would give.
     - None yet (shasize:fault-cf-units).
   * - 8
     - Pseudo-resistor range from fast-hot to slow-cold.
     - serious
     - See R1 and S2. The input nodes now rise through the reverse device of the pseudo-resistor after power-up, and the gain is within 1 dB 7 ms after a 1 us supply ramp at ss 0 C 1.08 V.
     - The stage1_f_low row of ``signoff run`` at ff 70 C, and its start-up rows. The channel's ac bench gives 198.9 Hz at ff 0 C 1.32 V in the channel sign-off, and 274.7 and 278.5 Hz at the fast-hot crossing (ff 70 C, 1.08 and 1.32 V, crossing runs) against the 300 Hz row, with 241 Hz predicted (design/channel.tcl, channel.f_low.fast_hot_lo_hz). Most of the difference is stage 1's own edge on the schematic (Q4).
   * - 9
     - Headroom at ss and 1.08 V, and fingers outside the model range.
     - minor
     - Every MOS line goes through one writer that refuses a finger outside 0.15 to 10 um and an L outside 0.13 to 10 um. The tables use 5 um fingers.
     - Unit tests just past each limit (tests/netlist.test, tests/stage.test). ``make op`` at ss and slow_cold, tail VSD at least 0.1 V.
   * - 10
     - PSRR on a symmetric netlist gives rounding noise or a dB error.
     - minor
     - The psrr and cmrr benches floor the supply-to-differential and common-mode-to-differential gains at 1e-12 V/V under the ratio.
     - The psrr rows of the channel sign-off give 142.6, 119.6 and 116.7 dB at tt, ss and ff on the schematic, a number at every corner. Unit test benches-2.1 holds the floor in both decks.
   * - 11
     - Bias current at the hot crossing with rhigh.
     - serious
     - The reference uses rppd (cells/bias.spice), drawn as one row of units with the reference units spread through it and two dummy units at each end. Its current is predicted 24% higher at ff 70 C than at tt (bias.ff70.iref_ua against bias.iref_ua in design/channel.tcl), and the stage currents follow it.
     - ``make op`` at fast_hot_hi prints the supply current of stage 1 with the bias block (5.9 uA against 4.6 uA at tt). The channel's op bench gives 5.49 to 5.64 uA at 1.2 V at tt, ss and ff in the channel sign-off. It is not run at ff 70 C.
   * - 12
     - CI time.
     - serious
     - The tables take under half a minute (the progress lines of shasize tables in reports/ci_minutes.txt, five corners on two jobs). Sign-off runs on stage 1 and the bias block extracted and on the channel's schematic, 40 samples at tt for the locked mismatch rows. The channel benches take 1 to 6 s a run, the channel start-up bench 17 to 25 s.
     - .ci/run prints the minutes of each group. A clean-clone run held to two cores, with stage 2 and every channel bench, took 14.2 minutes, 11.9 of them in sign-off (reports/ci_minutes.txt), against the 45 minutes allowed.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - R1
     - Diode pseudo-resistors fail at fast-hot, which the sign-off corners never run.
     - serious, held
     - The case held for the plan. A wide diode's own leakage rises by orders of magnitude from slow-cold to fast-hot while the gate current rises a few times, so a wide diode collapses when hot (a 10/1 um element gives 3911 Hz at ff 70 C with this pair, reports/stage1_sizing.md). shasize sizes the pseudo-resistor from curves simulated at all six corners and crossings and picks a narrow long element (2/10 um, one device each way a side) that holds f_low near Ig/(2 pi n UT Cf). The price is a 190 mV drop at slow-cold, above the plan's 100 mV budget, and no diode form in the study meets both. The tail VSD, which that budget protected, holds at 175 mV. A gate-biased pseudo-resistor from a replica bias is not built (shasize:pr-drop).
     - The stage1_f_low, stage1_tail_vsd, stage1_f_high and stage1_noise rows of ``signoff run`` on the extracted stage 1 and bias block at 0, 37 and 70 C and at 1.08, 1.2 and 1.32 V. The worst extracted low edge is 222.0 Hz at ff 70 C 1.32 V (258.9 Hz in the schematic sweep), against stage 1's share of 264.7 Hz, both referred to the passband peak.
   * - R2
     - No output load is defined, so the high edge can pass unloaded.
     - serious, held
     - The spec gives the converter's load as 1 pF on each output (spec/channel.spec, channel.load_max). Stage 2 is sized into it, and stage 1 is sized again into stage 2's own input capacitance once stage 2 is sized (4.89 pF a side, design/channel.tcl, stage1.load_ff).
     - Every channel bench loads each output with channel.load_ff (unit test benches-1.3). The channel sign-off gives a high edge of 25.7 to 36.2 kHz at tt, ss and ff.
   * - R3
     - A burst energy bench hides the preamp's static power.
     - serious, held
     - The comparator's description (spec/comparator.spec) now says that the energy per decision is the supply energy of a whole 50 us sample period, idle time and gating included, over its decisions.
     - The comparator is not built yet (shasize:comparator).
   * - R4
     - The comparator's input common mode is undefined.
     - serious, held
     - The comparator's description takes bottom-plate sampling with Vcm-based switching and a common-mode range of 0.35 to 0.6 V, and every comparator bench runs at both ends.
     - The comparator is not built yet (shasize:comparator).

Cases of the review of the built stage 1
----------------------------------------

The "before" figures below are from the stage 1 that landed at commit 51e0685 (one diode a side, 0.75/3 um), the "after" figures from the committed design. Both were run on extracted netlists unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - S1
     - Mismatch samples land in a dead state. Reproduced with ``signoff sim signoff/channel.toml stage1 --corner tt --samples 40`` on the landed design: 14 of 40 samples fall back to ngspice's transient operating point and read 0.12 to 0.47 V/V of gain, 11 to 20 uVrms of noise and no high edge. Of the 40 samples, 26 held the gain, high-edge and noise rows and 33 held the drop (the bench printed only the larger side), while all 40 passed the low edge, 14 of them falsely. The schematic fell back in 3 of 40 samples (seeds 8, 23 and 26, run with ngspice directly).
     - serious
     - The one-way diode gives the node no path when it sits below its output, but the trigger in ngspice is its default gmin of 1e-12 S. With gmin at 1e-13 S all 14 failing samples of the landed design converge, and a reverse device added to the landed netlist alone still left 7 of 40 falling back at the default gmin. Two changes were made. Each pseudo-resistor element is now a pair of equal diode PMOS devices, one each way (doc/stage1_input_nodes.md), and every deck that holds stage 1 sets ``gmin=1e-15`` and ``noopiter``. The plain Newton solve from zero failed in one sample in 40 of the new design, in the bias block's resistor chain, and ``noopiter`` cleared it. shasize's own runs now fail on a log that shows the transient fallback.
     - After: the mismatch rows of ``signoff run`` (gain 22.51 to 23.51 dB, drop of each side 0 to 200 mV, low edge, high edge, noise) hold in 40 of 40 samples each. The drop rows' lower bound of 0 mV fails a dead state even where the gain looks right. The mismatch draw holds every one of those rows in 300 of 300 samples with no fallback. The schematic sweep holds them in 40 of 40 samples at tt, ss and ff. Unit test ngspice-2.10 refuses a log with the fallback.
   * - S2
     - Power-up is slow. With the one-way diode only gate leakage charges the 33 pF at each input node while the outputs rise, so the input common mode came within 10 mV of its final value 0.43 s after a 1 us ramp at tt and 1.57 s at ss 0 C 1.08 V, against 0.092 s predicted.
     - serious
     - The reverse device of each element pulls the input node up towards its output. shasize's start-up figure is now the time until the 1 kHz gain is within 1 dB (design/channel.tcl, stage1.startup_s, 5.2 ms), from the decay of the reverse device's current through the node capacitance. Weaker reverse devices were tried on the earlier sizing and took 32 ms (0.3/10 um) and 60 ms (0.15/10 um) at ss 0 C 1.08 V, so the reverse device equals the forward one.
     - The start-up bench (benches/startup1.sp) and its three rows in ``signoff run``. Before, with the same bench and 10 ms windows on the landed netlist: 200 ms at tt, 340 ms at ss 0 C 1.08 V and 30 ms at ff 70 C 1.32 V after a 1 us ramp. After: 7, 7 and 4 ms after a 1 us ramp, and within 1 dB before the end of a 10 ms ramp at all three. The input nodes themselves still take 0.24 to 1.3 s to settle (P1), and at 250 Hz the gain takes 16 to 36 ms (P2).
   * - S3
     - Stage 1 alone reaches a 215 Hz low edge at ff 70 C 1.32 V, sized against the whole channel's limit, so two such stages land near 317 to 350 Hz.
     - serious
     - shasize splits the budget. Stage 2's edge is held to 0.4 of stage 1's (spec/channel.spec, stage2.f_low_ratio), and the two first-order edges in cascade reach 300 Hz at shares of 264.7 Hz for stage 1 and 105.9 Hz for stage 2. Each stage is sized to its share less 10%, and reports/stage1_sizing.md prints the shares with stage 1's worst predicted edge (218.9 Hz at fast_hot_lo).
     - The stage1_f_low and stage1_f_low_mc rows of ``signoff run`` hold stage 1 to 264.7 Hz: worst extracted 222.0 Hz at ff 70 C 1.32 V, 258.9 Hz in the schematic sweep, both referred to the passband peak. Unit tests of the cascade edge, the shares at and past their limits, and that both rows equal the share (tests/stage.test, stage-9.1 to 9.7 and 11.1). Stage 2's worst predicted edge is 74.9 Hz at fast_hot_lo against its 105.9 Hz share (reports/stage2_sizing.md), and the channel's measured edges are under Q4 and finding 8.
   * - S4
     - A transient with cap_cmim drifts the gate nodes: from a valid operating point gp fell from 515 to 470 mV in 50 ms and to about 365 mV after 2 s, and the review traced it to the 55 mOhm in series with each cap_cmim core.
     - moderate
     - The cause is ngspice's default gmin, not the value of the series resistance. On the landed netlist with the kit's model and the default gmin, gp fell from 511 to 460 mV in 50 ms and to 386 mV in 200 ms, and the same with the series resistor raised to 1 Ohm or 1 kOhm in a copy of the model (459 and 387 mV with 1 kOhm). With 1 kOhm and a plain capacitor in each unit it fell the same way, to 460 mV at 50 ms with a 10 us step and 459 mV with a 1 ms step. With gmin at 1e-15 S gp moves by 2.2 mV or less in 200 ms for every resistor value. With plain capacitors and no series element it moved 10 mV in 200 ms at the default gmin, so the inner node of each unit matters, but how ngspice's gmin reaches it in a transient and not at the operating point was not traced. Round-off from the 18 S of each unit is real but measured at 0.2 to 0.7 pA on gp, a few mV. The benches set ``gmin=1e-15`` and say why in a comment. The start-up bench carries the same line.
     - Unit test stage-12.1: with the bench's options gp moves under 5 mV in 50 ms of transient from the operating point at tt (43 mV with the default gmin on the same deck).
   * - S5
     - The CMRR stretch row reads 67.5 dB at ff 70 C 1.32 V on one of 40 extracted samples (71.3 dB on the schematic), because mismatched low edges convert common mode near 1 kHz.
     - minor (stretch)
     - Recorded, not fixed. A CMRR deck of our own (common-mode source on both inputs, 40 samples, outside CI) confirms the mechanism at ff, where the low edge sits at 210 to 250 Hz: the common-mode gain falls about 11 dB from 100 Hz to 1 kHz, is in quadrature with the signal, and tracks the difference of the two sides' low edges (about 0.078 times that difference over f), so 80 dB needs the edges within about 1.3 Hz. Its worst landed samples were 61.5 dB extracted and 64.8 dB on the schematic, so its draw differs from the review's. The two-way pseudo-resistor narrows the spread of the edge difference at ff from about 4 Hz to 1.7 Hz and lifts the worst sample to 70.6 dB extracted and 70.2 dB on the schematic (35 and 22 of 40 still under 80 dB). The extracted netlists have a second, flat term: the layout couples gp to outn about 2.7 fF more than gn to outp (34.7 against 32.0 fF), which alone holds stage-1 CMRR near 80 dB without mismatch and sets it at tt (shasize:cmrr-floor).
     - The channel's cmrr bench on the schematic gives 107.3, 94.9 and 96.4 dB at tt, ss and ff without mismatch (cmrr_corners). Over mismatch the row has no figure while 3 of 40 samples find no operating point (Q1). The extracted channel waits for its layout.

Survivors of a random fault draw
--------------------------------

A random draw at review (seed 20261224) made eight single-device changes to cells/stage1.spice and cells/bias.spice and ran the stage1 bench on the schematic at tt, ss and ff. The stage-1 rows caught three of them (a CMFB pair gate tied to vss, a pair finger at twice its length, a CMFB tail gate tied to its drain). This is a score for review, not a gate of CI. The five survivors were applied one at a time to the committed schematics and run without mismatch at tt, ss, ff and both crossings, with the load and cascode margins printed, and CMRR and PSRR at tt and at ff 70 C 1.32 V.

.. list-table::
   :header-rows: 1
   :widths: 18 40 18 24

   * - change
     - what moves
     - matters to the specification
     - caught by
   * - bias reference xmn2 at half width
     - The reference current falls about 30% (supply 4.57 to 3.15 uA at tt). The common-mode reference comes from that current, so the output common mode falls 104 to 144 mV and the cascodes xm5 and xm6 fall 7 to 64 mV below VDSAT at every corner and crossing. f_high falls 25 to 27% (worst 44.9 kHz), noise rises by up to 0.56 uVrms (8.97 uVrms at ff 70 C 1.08 V).
     - yes, cascodes in triode; no stage or channel row breaks
     - ``make op`` now, checked by running ``shasize op`` on the changed netlist (cascode 64 mV below VDSAT at ss)
   * - CMFB pair device xmc3 at half width
     - The CMFB weighs the outputs unequally, so the output common mode falls 18 to 30 mV and the cascode margin falls to 7 mV at ss 0 C 1.08 V. CMRR without mismatch 94.9 dB at tt.
     - no, it eats margin
     - none
   * - xmc3 at twice its width
     - The output common mode rises 18 to 26 mV and the tail VSD falls to 0.155 V at ss 0 C 1.08 V against 0.1 V. CMRR without mismatch 96.5 dB at tt.
     - no, it eats margin
     - none
   * - stage-1 input unit xcin_n3 removed
     - The n side has 79 input units, so the gain falls 0.05 dB and the common-mode gain becomes a flat -38.7 dB: CMRR 61.9 dB at tt and 61.6 dB at ff 70 C 1.32 V, PSRR 96.4 and 78.4 dB.
     - yes, the CMRR stretch row by about 18 dB without mismatch
     - the channel's cmrr bench once it exists, as a stretch row that gates nothing; no stage-1 row sees it
   * - cascode xm5 at twice its length
     - One side's load and cascode margins move by up to 7 mV, and the common-mode gain rises at high frequency (CMRR 94.2 dB at ff 70 C 1.32 V without mismatch).
     - no, it eats margin
     - none

Mismatch and extracted versions of the changes, loop stability with the xmc3 and xm5 changes, and THD were not run.

Review of the two-way pseudo-resistor
-------------------------------------

The change that answered S1 and S2 went to one reviewer who saw only the specification, doc/stage1_input_nodes.md, the netlists and the benches, and who simulated the schematic and extracted stage 1 with the bias block at the corners, the crossings and in mismatch. Findings P1 to P8 are theirs. Their checks that held include no transient fallback in 1000 operating points (100 samples at each of five corners and crossings, schematic and extracted), a worst drop of 191.8 mV and a least tail VSD of 0.153 V at ss 0 C 1.08 V, gain of 22.84 to 23.40 dB over the grid and the samples, PSRR of at least 81.6 dB, and start-up within 8 ms at 1 kHz with electrode offsets up to 200 mV.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - P1
     - The input nodes still settle slowly. After a 1 us ramp gp comes within 10 mV of its operating point after 237 ms at tt and 1.2 s at ss 0 C 1.08 V on the schematic (267 ms and 1.3 s extracted), against 413 ms and 1.82 s for the landed one-way design, because neither device pulls hard while the drop lies between zero and its final value. The 1 kHz start-up figure cannot see it.
     - moderate
     - Not fixed. The gain is right within 8 ms, and while gp is low the tail has more headroom, not less. A power-on precharge of gp and gn to the output common mode plus the drop is the next attempt. doc/stage1_input_nodes.md now says what the reverse device does and does not fix.
     - None yet (shasize:input-settling).
   * - P2
     - The 1 kHz start-up criterion lets stage 1's low edge sit near 390 Hz at the reported start-up time. A 250 Hz tone is within 1 dB only after 12 ms (tt) and 20 ms (ss).
     - moderate
     - The start-up bench takes its tone as a parameter (ftone) and reads one tone period at a time. Rows at 250 Hz, under stage 1's share, stand beside the 1 kHz rows with the same 10 ms target. They are not met: 16.0 ms at tt, 20.0 ms at ss 0 C 1.08 V and 36.0 ms at ff 70 C 1.32 V after a 1 us ramp, and within the ramp for 10 ms.
     - The stage1_startup_band rows of ``signoff run``, open in signoff/pending with these figures.
   * - P3
     - The start-up bench stopped on "Timestep too small" at vbp for ramps between 10 us and 1 ms and still printed 59 to 60 ms.
     - moderate
     - The bench runs with reltol 1e-4 and a 2 us largest step, and prints no figure when the transient ends before 60 ms. With reltol 1e-4 alone, 3 of 36 runs still stopped. With both, the same 36 runs (ramps of 1 us to 10 ms, tt, ss 0 C 1.08 V and ff 70 C 1.32 V, both tones, ngspice run directly on the extracted netlist outside CI) all completed, the worst 1 kHz figure being 7.7 ms (ss, 300 us ramp). A run takes about 80 s.
     - The 1 kHz start-up rows now include ramps of 100 us and 1 ms. Unit test startup-bench checks the option line, the step and the early-stop branch.
   * - P4
     - The low edge at ff 70 C 1.32 V leaves no margin. The schematic gives 244.4 Hz nominal and 247.5 Hz in the worst of 100 samples against the 1 kHz gain, and about 259 and 262 Hz against the passband peak, against a share of 264.7 Hz derived for peak-referred edges. The extracted netlist is lower.
     - moderate
     - The stage bench now refers both band edges to the passband peak, as the shares are derived. The sign-off rows run on the extracted netlist, where the worst edge is 222.0 Hz at ff 70 C 1.32 V. shasize's prediction (218.9 Hz) is close to the extracted figure but 15% under the schematic one. A case with the gate current scaled up was not added to the sizing.
     - The stage1_f_low rows of ``signoff run`` with the peak-referred bench.
   * - P5
     - Stage-1 noise at ff 70 C 1.08 V (8.84 uVrms schematic, 8.64 extracted) is above the 8.49 uVrms left once 3 uVrms for the rest of the channel and the 10% margin are taken.
     - minor
     - Accepted as designed. The sizing holds the sign-off corners to the noise limit less 10% and the crossings to the limit itself (9.54 uVrms for stage 1), and the channel estimate at that crossing is 9.34 uVrms.
     - The stage1_noise row of ``signoff run`` (9.5 uVrms).
   * - P6
     - With ngspice's default gmin the operating point at ss 0 C 1.08 V falls back to a transient and reports the slow start-up state (drop -245 mV, f_low 236 Hz) without an error.
     - minor
     - signoff/channel.toml now gives ``gmin=1e-15 noopiter`` to every simulation of the channel, so a later bench that holds stage 1 inherits it. shasize's own runs fail on the fallback. An n-well diode on each pseudo-resistor well moves the drop by under 0.3 mV, so the circuit itself is not at risk.
     - Unit tests ngspice-2.10 and stage-12.1.
   * - P7
     - A +100 mV common-mode step on both inputs at ss 0 C 1.08 V takes the tail VSD to 83 mV for a few milliseconds. A -100 mV step leaves gp 46 mV low after 195 ms, the slow settling of P1.
     - minor
     - Recorded. The 0.1 V tail VSD bound is a steady-state check, and the 1 kHz gain recovers within 2 ms.
     - None.
   * - P8
     - The split mixes edge definitions: the shares are peak-referred while the bench referred the edge to the 1 kHz gain, and stage 2 needs an absolute limit.
     - minor
     - With P4 the bench and the shares use the same definition. Stage 2's share is an absolute 105.9 Hz (design/channel.tcl, stage2.f_low.share_hz). Checking both stages together at ff 70 C waits for stage 2.
     - Unit tests stage-9.1 to 9.7 and 11.1. Both stages together at ff 70 C: finding 8.

The channel on its schematic
----------------------------

Cases Q1 to Q6 came up while stage 2 and the channel benches were built and run. doc/stage2.md explains stage 2's sizing.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - Q1
     - With ngspice's transient fallback on, as it is by default, runs of the channel whose operating point fails still print figures. The first sign-off run of the channel, before the benches turned the fallback off, read every one of 40 samples, and with the fallback turned off 3 of them (seeds 7, 11 and 19) find no operating point. After the sizing of the prediction check it is seeds 25, 26 and 35, and the start-up bench's final state at ss, 0 C, 1.08 V finds none either, while the same deck at 5 and 10 C does (runs of 2026-12-24). At ss, 70 C the channel needed more than 1000 iterations in the gmin steps.
     - serious
     - Every bench turns the fallback off (``optran 0 1 1 0 1m 0``), so such a run fails, and the channel benches allow 5000 iterations (``itl1``). Both stages' input nodes are held by picoamperes, stage 2's by about one. Which samples fail moved with every setting tried outside CI on the ac bench's same 40 samples. Skipping the plain Newton solve (noopiter) failed seeds 19 and 30 of the channel, seed 28 of the stage-1 bench and the slow-cold crossing in a whole sign-off run. With the Newton solve skipped, gmin of 1e-13 S on the deck's own line failed 17 samples, node sets on the input and stack nodes 3, and other gmin-factor, source-step and iteration settings 2 or 3, while settings that changed the gmin and source steps of optran failed every sample of a set of six. The setting kept fails the fewest runs that sign-off makes. An operating point from the fallback left stage 1's input nodes near 65 mV instead of 525 mV. The same loose convergence shows where the operating point is found: the two sides of stage 2, identical on the schematic, land up to 1 mV apart in the dc bench at tt and 3 mV at the slow-cold crossing, and the schematic's CMRR without mismatch is finite (94.9 to 107.3 dB).
     - The channel's locked mismatch rows have no figure in the channel sign-off and stand in signoff/pending with the other 37 samples' figures (shasize:channel-op). Unit tests benches-1.10 and settle-settings hold the optran line in every deck.
   * - Q2
     - The 1 mV, 1 kHz tone gives -49.2 dB of THD at tt and -39.6 dB at ff, against the -56 dB stretch row (-62.7 dB at ss; working-tree sign-off run of 2026-12-24, -48.8, -39.4 and -63.1 dB before the sizing of the prediction check).
     - moderate (stretch)
     - Not fixed. The third harmonic leads. The stage-2 pseudo-resistors sit between a virtual ground and an output that swings 100 mV, and their current rises steeply with that swing, so they add distortion and move the input node down by tens of mV over tens of ms at ff. Stage 1 swings 14 mV and is not the cause.
     - The thd bench of the channel sign-off, a stretch row (shasize:thd).
   * - Q3
     - The gain lies 0.3 to 0.7 dB above the prediction (46.74 dB at tt against 46.24 predicted, 46.82 at ss against 46.16), and reaches 47.002 dB at the slow-cold crossing, just over the 47 dB limit. The channel gives 216.9 V/V at tt against 14.38 times 14.26, or 205.1 V/V, predicted.
     - moderate
     - Not fixed. The Cin count of each stage is centred on the predicted gain, and the prediction puts the loop gain low, as stage-7.2 shows for stage 1 (the 5 um-finger tables overstate the narrow devices' gds). The crossings are not sign-off corners, and every sign-off corner holds. ``shasize check`` now holds each stage's gain to its .ac within 20%: after its mends the stages lie 0.9 to 4.1% above their predictions, and the channel 46.64 dB at tt against 46.23 dB predicted.
     - The gain rows of the channel sign-off (46.41 to 46.71 dB at tt, ss and ff, 46.62 to 46.65 dB over 37 samples, working-tree run of 2026-12-24), ``shasize check`` (reports/predictions.md), and the crossing runs on the earlier design (shasize:crossings).
   * - Q4
     - The channel's low edge at the fast-hot crossing is 274.7 and 278.5 Hz on the schematic against 241 Hz predicted, 7 to 8% under the 300 Hz limit.
     - moderate
     - Recorded. Stage 1's own edge there is 259 Hz on the schematic and 222 Hz extracted (P4), against 219 Hz predicted. With 259 Hz for stage 1, the channel's 278.5 Hz leaves stage 2 near 75 Hz in cascade, as predicted, so the gap is stage 1's schematic edge. The channel's extracted edge waits for its layout.
     - Crossing runs, outside CI (shasize:crossings).
   * - Q5
     - The high edge lies 15 to 18% under the prediction (30.2 kHz at tt against 35.5 kHz).
     - minor
     - Recorded. It stays 2.5 times over the 10 kHz row at every corner.
     - The f_high rows of the channel sign-off.
   * - Q6
     - The input nodes of stage 2 settle slower than stage 1's: 0.77 s at tt and 4.4 s at ss, 0 C, 1.08 V after a 1 us ramp, in a 5 s start-up run on the schematic outside CI, made before its stack shared its middle node. The channel start-up rows read the whole 60 ms span at every corner. The bias and both output common modes settle within 0.01 ms of the ramp's end.
     - moderate
     - Not fixed, as for P1. A power-on precharge of every input node is the next attempt.
     - The startup rows of the channel sign-off (shasize:input-settling).
