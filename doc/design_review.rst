Design review table
===================

This table follows every finding of the two reviews of the plan: the first review (findings 1 to 12) and the second review of the plan (cases R1 to R4). For each it gives the failing case, its severity, what the design does about it, and the test or run that covers it now. Where no test or run exists yet, the row says so and the missing part stands in signoff/pending.

The runs named below are these.

``make op``
   ``shasize op`` on the committed design: stage 1 with its bias block at tt, ss, ff and the crossings fast_hot_lo (ff, 70 C, 1.08 V), fast_hot_hi (ff, 70 C, 1.32 V) and slow_cold (ss, 0 C, 1.08 V). It writes reports/stage1_op.md and runs in CI.

``signoff run``
   ``signoff run signoff/channel.toml``, in CI. Its stage-1 rows run the stage1 bench (benches/stage1.sp) on the extracted stage 1 and the extracted bias block, at every corner and again at 0, 37 and 70 C and at 1.08, 1.2 and 1.32 V, so both crossings are included.

``make size``
   ``shasize size spec/channel.spec``, which writes design/channel.tcl with the predicted figures and reports/stage1_sizing.md with the pseudo-resistor study and the pair lengths tried.

``stage1 schematic sweep``
   ``signoff sim signoff/channel.toml stage1 --schematic --corner C`` for C in tt, ss and ff, on the committed design, run outside CI. Its output is kept in reports/stage1_schematic.txt. The figures quoted from it are at the temperature and supply named with them.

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
     - The tables carry the gate current (column ig). The sizing counts gate shot noise and pseudo-resistor shot noise as terms of their own and picks the pair area and current from them. The pair is 88.2/3 um a side at 1.5 uA (25 pA of gate current at tt), and Cin is 75 units, 30.1 pF. Predicted noise by term at tt is in design/channel.tcl (gate shot 1.49 uVrms, pseudo-resistor shot 2.11, total 7.60). The pair sits below the area where flicker and shot noise balance (flicker 4.65 against shot 2.73 uVrms at tt), because from L = 4 um (470 um2) up the gate current breaks the pseudo-resistor's fast-hot low edge, and at 3.5 um it breaks the noise budget at the crossings (reports/stage1_sizing.md).
     - Unit tests that the table reader takes ig by name and fails without it (tests/lookup.test). The stage1_noise row of ``signoff run``, whose worst extracted figure is 9.00 uVrms at ff 70 C 1.08 V against its 9.5 uVrms share of the channel's limit. Schematic sweep: 7.47 uVrms at tt 37 C 1.2 V. The channel noise bench does not exist yet.
   * - 2
     - The gate current leaves through the pseudo-resistor and lifts the OTA input above the output, starving the tail.
     - serious
     - The pseudo-resistor is sized to carry the gate current at every corner and crossing. Its drop reaches 176 mV at slow-cold, above the plan's 100 mV budget (see R1), but the tail keeps 185 mV of VSD there (``make op``) because the common-mode reference is set from the predicted drop at each corner and, being PTAT, sits lower when cold.
     - ``make op`` prints v(input) minus v(output) of the OTA, the pair current and the tail VSD, and fails below 0.1 V of tail VSD. The stage1_tail_vsd row of ``signoff run``, whose least extracted figure is 0.188 V at ss 0 C 1.08 V. ``make op`` also prints the VDS margins of the NMOS loads and cascodes (at least 33 and 35 mV) and fails on a negative one.
   * - 3
     - The noise gain left out the pair's gate capacitance.
     - serious
     - Cp is read from the tables as cgg plus the overlaps cgsol and cgdol (1.08 pF), and Cin is 28 times Cp.
     - Unit test that the table reader takes cgdol by name and fails on a table without it (tests/lookup.test). The noise prediction includes the noise gain.
   * - 4
     - The pair's gate-drain overlap sits across Cf and is reported apart as cgdol.
     - serious
     - The tables store cgs, cgd, cgsol and cgdol. The Cin count (75 over 5) is picked with cgdol and 5 fF of wiring counted across Cf, centred over tt, ss and ff.
     - Unit tests on cgdol as above. Stage-1 gain of 14.30 V/V at tt 37 C 1.2 V in the schematic sweep. A unit test holds the predicted stage-1 gain with the overlap counted to the bench's .ac at tt within 1% (tests/stage.test, stage-7.2), tighter than the 2.1% that the overlap adds to Cf (stage1.cf_total_ff less 5 fF of wiring, against stage1.cf_ff). It is a listed miss at 1.1%, because the 5 um-finger tables overstate the narrow load's output conductance. The prediction check over every figure is not written yet.
   * - 5
     - Two values for Cf.
     - minor
     - One unit per stage, 16.3 um a side for stage 1, stated once in design/channel.tcl and read by the netlist and the layout.
     - The netlist and the layout both read stage1.cap from design/channel.tcl.
   * - 6
     - Halving the input width cannot fail the noise row.
     - serious
     - The design is not weakened. shasize predicts stage-1 noise of 7.60 uVrms at W and 9.08 uVrms at W/2 (design/channel.tcl, stage1.noise.half_w_uv), so with 3 uVrms for the rest of the channel the half-width channel is expected near 9.6 uVrms, under the 10 uVrms limit, and the fault to pass unnoticed.
     - None yet. The fault waits for the noise bench and the channel layout (shasize:fault-half-width).
   * - 7
     - Removing two Cf units moves the gain less than the plan said.
     - serious
     - Five Cf units per side. Worked out in closed form for an ideal OTA whose CMFB holds the output common mode, with inn grounded as in the bench and the overlap and wiring counted, one Cf falls from 2.05 pF to 1.25 pF and the differential gain rises from 14.66 to 18.51 V/V, which is +2.0 dB. The gate common mode moves with the imbalance, so the shift is less than the mean of the two sides' gains would give.
     - None yet (shasize:fault-cf-units).
   * - 8
     - Pseudo-resistor range from fast-hot to slow-cold.
     - serious
     - See R1. The input nodes settle with a time constant near 0.1 s at slow-cold (the pseudo-resistance of 2.9 GOhm that gives the 27 Hz of reports/stage1_sizing.md there, times Cin, Cf and Cp).
     - The stage1_f_low row of ``signoff run`` at ff 70 C. The start-up bench does not exist yet (shasize:benches).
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
     - ``make op`` at fast_hot_hi prints the supply current of stage 1 with the bias block (5.5 uA against 4.3 uA at tt). The channel op bench does not exist yet.
   * - 12
     - CI time.
     - serious
     - The tables take under half a minute (the progress lines of shasize tables in reports/ci_minutes.txt, five corners on two jobs), and sign-off runs on stage 1 and the bias block for now.
     - .ci/run prints the minutes of each group. A clean-clone run of .ci/run held to two cores with taskset, outside CI, took 2.7 minutes in all (reports/ci_minutes.txt).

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
     - The case held for the plan. With this pair's gate current a 10/1 um diode gives a 2088 Hz low edge at ff 70 C, two in series 1044 Hz and three 696 Hz (reports/stage1_sizing.md). A diode's own leakage rises by orders of magnitude from slow-cold to fast-hot while the gate current rises a few times, so a wide diode collapses when hot. shasize now sizes the pseudo-resistor from diode curves simulated at all six corners and crossings and picks a narrow long device (0.75/3 um, one a side) that holds f_low near Ig/(2 pi n UT Cf). The price is a 176 mV drop at slow-cold, above the plan's 100 mV budget, and no diode form in the study meets both. The tail VSD, which that budget protected, holds at 185 mV. A gate-biased pseudo-resistor from a replica bias is not built (shasize:pr-drop).
     - The stage1_f_low, stage1_tail_vsd, stage1_f_high and stage1_noise rows of ``signoff run`` on the extracted stage 1 and bias block at 0, 37 and 70 C and at 1.08, 1.2 and 1.32 V. The worst extracted low edge is 214.9 Hz at ff 70 C 1.32 V (247.6 Hz in the schematic sweep). Stage 2's own low-edge budget comes with stage 2 (shasize:stage2).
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
