Design review table
===================

This table follows every finding of the reviews so far: the first review of the plan (findings 1 to 12), the second review of the plan (cases R1 to R4), the review of the built stage 1 (cases S1 to S5), the survivors of a random fault draw on stage 1 and its bias block, and the review of the two-way pseudo-resistor that answered S1 and S2 (findings P1 onwards). For each it gives the failing case, its severity, what the design does about it, and the test or run that covers it now. Where no test or run exists yet, the row says so and the missing part stands in signoff/pending.

The runs named below are these.

``make op``
   ``shasize op`` on the committed design: stage 1 with its bias block at tt, ss, ff and the crossings fast_hot_lo (ff, 70 C, 1.08 V), fast_hot_hi (ff, 70 C, 1.32 V) and slow_cold (ss, 0 C, 1.08 V). It writes reports/stage1_op.md and runs in CI.

``signoff run``
   ``signoff run signoff/channel.toml``, in CI. Its stage-1 rows run the stage1 bench (benches/stage1.sp) on the extracted stage 1 and the extracted bias block, at every corner and again at 0, 37 and 70 C and at 1.08, 1.2 and 1.32 V, so both crossings are included. Its mismatch rows run the same bench on 40 samples at tt, and its start-up rows run benches/startup1.sp at tt, at ss, 0 C, 1.08 V and at ff, 70 C, 1.32 V, each with supply ramps of 1 us and 10 ms.

``make size``
   ``shasize size spec/channel.spec``, which writes design/channel.tcl with the predicted figures and reports/stage1_sizing.md with the pseudo-resistor study, the low-edge budget of the two stages and the pair lengths tried.

``stage1 schematic sweep``
   ``signoff sim signoff/channel.toml stage1 --schematic --corner C`` for C in tt, ss and ff, on the committed design, run outside CI. It includes 40 mismatch samples at each of the three corners. Its output is kept in reports/stage1_schematic.txt. The figures quoted from it are at the temperature and supply named with them.

``mismatch draw``
   The stage1 bench on the extracted stage 1 and bias block of the committed design, at tt, for 300 mismatch samples (seeds 1 to 300), run outside CI with ngspice directly.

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
     - The tables carry the gate current (column ig). The sizing counts gate shot noise and pseudo-resistor shot noise as terms of their own and picks the pair area and current from them. The pair is 109.8/3.5 um a side at 1.63 uA (34 pA of gate current at tt), and Cin is 80 units, 32.1 pF. Predicted noise by term at tt is in design/channel.tcl (gate shot 1.62 uVrms, pseudo-resistor shot 2.27, total 7.21). The pair sits below the area where flicker and shot noise balance (flicker 4.03 against shot 2.78 uVrms at tt), because from L = 4 um (512 um2) up the gate current breaks the pseudo-resistor's fast-hot low edge, and at 3 um the noise budget at the crossings is broken at this current (reports/stage1_sizing.md).
     - Unit tests that the table reader takes ig by name and fails without it (tests/lookup.test). The stage1_noise row of ``signoff run``, whose worst extracted figure is 8.64 uVrms at ff 70 C 1.08 V against its 9.5 uVrms share of the channel's limit. Schematic sweep: 7.04 uVrms at tt 37 C 1.2 V. The channel noise bench does not exist yet.
   * - 2
     - The gate current leaves through the pseudo-resistor and lifts the OTA input above the output, starving the tail.
     - serious
     - The pseudo-resistor is sized to carry the gate current at every corner and crossing. Its drop reaches 190 mV at slow-cold, above the plan's 100 mV budget (see R1), but the tail keeps 175 mV of VSD there (``make op``) because the common-mode reference is set from the predicted drop at each corner and, being PTAT, sits lower when cold.
     - ``make op`` prints v(input) minus v(output) of the OTA, the pair current and the tail VSD, and fails below 0.1 V of tail VSD. The stage1_tail_vsd row of ``signoff run``, whose least extracted figure is 0.175 V at ss 0 C 1.08 V. ``make op`` also prints the VDS margins of the NMOS loads and cascodes (at least 33 and 31 mV) and fails on a negative one.
   * - 3
     - The noise gain left out the pair's gate capacitance.
     - serious
     - Cp is read from the tables as cgg plus the overlaps cgsol and cgdol (1.55 pF), and Cin is 21 times Cp.
     - Unit test that the table reader takes cgdol by name and fails on a table without it (tests/lookup.test). The noise prediction includes the noise gain.
   * - 4
     - The pair's gate-drain overlap sits across Cf and is reported apart as cgdol.
     - serious
     - The tables store cgs, cgd, cgsol and cgdol. The Cin count (80 over 5) is picked with cgdol, 5 fF of wiring and the pseudo-resistor's gate capacitance (91 fF at tt) counted across Cf, centred over every corner and crossing.
     - Unit tests on cgdol as above. Stage-1 gain of 14.57 V/V at tt 37 C 1.2 V in the schematic sweep. A unit test holds the predicted stage-1 gain with the overlap counted to the bench's .ac at tt within 1% (tests/stage.test, stage-7.2). It is a listed miss at 1.3%, because the 5 um-finger tables overstate the narrow load's output conductance. The prediction check over every figure is not written yet.
   * - 5
     - Two values for Cf.
     - minor
     - One unit per stage, 16.3 um a side for stage 1, stated once in design/channel.tcl and read by the netlist and the layout.
     - The netlist and the layout both read stage1.cap from design/channel.tcl.
   * - 6
     - Halving the input width cannot fail the noise row.
     - serious
     - The design is not weakened. shasize predicts stage-1 noise of 7.21 uVrms at W and 8.42 uVrms at W/2 (design/channel.tcl, stage1.noise.half_w_uv), so with 3 uVrms for the rest of the channel the half-width channel is expected near 8.9 uVrms, under the 10 uVrms limit, and the fault to pass unnoticed.
     - None yet. The fault waits for the noise bench and the channel layout (shasize:fault-half-width).
   * - 7
     - Removing two Cf units moves the gain less than the plan said.
     - serious
     - Five Cf units per side. Worked out in closed form for an ideal OTA whose CMFB holds the output common mode, with inn grounded as in the bench and the overlap, wiring and pseudo-resistor counted, one Cf falls from 2.15 pF to 1.35 pF and the differential gain rises from 14.90 to 18.57 V/V, which is +1.9 dB. The gate common mode moves with the imbalance, so the shift is less than the mean of the two sides' gains would give.
     - None yet (shasize:fault-cf-units).
   * - 8
     - Pseudo-resistor range from fast-hot to slow-cold.
     - serious
     - See R1 and S2. The input nodes now rise through the reverse device of the pseudo-resistor after power-up, and the gain is within 1 dB 7 ms after a 1 us supply ramp at ss 0 C 1.08 V.
     - The stage1_f_low row of ``signoff run`` at ff 70 C, and its start-up rows.
   * - 9
     - Headroom at ss and 1.08 V, and fingers outside the model range.
     - minor
     - Every MOS line goes through one writer that refuses a finger outside 0.15 to 10 um and an L outside 0.13 to 10 um. The tables use 5 um fingers.
     - Unit tests just past each limit (tests/netlist.test, tests/stage.test). ``make op`` at ss and slow_cold, tail VSD at least 0.1 V.
   * - 10
     - PSRR on a symmetric netlist gives rounding noise or a dB error.
     - minor
     - The psrr bench is not written yet. It will carry the 1e-12 V/V floor.
     - None yet (shasize:benches).
   * - 11
     - Bias current at the hot crossing with rhigh.
     - serious
     - The reference uses rppd (cells/bias.spice), drawn as one row of units with the reference units spread through it and two dummy units at each end. Its current is predicted 24% higher at ff 70 C than at tt (bias.ff70.iref_ua against bias.iref_ua in design/channel.tcl), and the stage currents follow it.
     - ``make op`` at fast_hot_hi prints the supply current of stage 1 with the bias block (5.9 uA against 4.6 uA at tt). The channel op bench does not exist yet.
   * - 12
     - CI time.
     - serious
     - The tables take under half a minute (the progress lines of shasize tables in reports/ci_minutes.txt, five corners on two jobs), and sign-off runs on stage 1 and the bias block for now.
     - .ci/run prints the minutes of each group. The minutes of the latest clean-clone run held to two cores are in reports/ci_minutes.txt.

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
     - The stage1_f_low, stage1_tail_vsd, stage1_f_high and stage1_noise rows of ``signoff run`` on the extracted stage 1 and bias block at 0, 37 and 70 C and at 1.08, 1.2 and 1.32 V. The worst extracted low edge is 212.9 Hz at ff 70 C 1.32 V (244.4 Hz in the schematic sweep), against stage 1's share of 264.7 Hz.
   * - R2
     - No output load is defined, so the high edge can pass unloaded.
     - serious, held
     - The spec gives the converter's load as 1 pF on each output (spec/channel.spec, channel.load_max). Stage 1 is sized and benched into stage 2's input capacitors (3.55 pF a side).
     - Stage 2 and the channel benches are not built yet. Their rule stands in shasize:stage2 and shasize:benches.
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
