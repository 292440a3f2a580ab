Design review table
===================

This table follows every finding of the reviews so far, each with its severity, what the design does about it and the test or run that covers it now. Where nothing covers it yet, the row says so and the missing part stands in signoff/pending. Earlier wording and figures are in git.

The runs named below are these.

``make op``
   ``shasize op`` on the committed design: stage 1 with its bias block at tt, ss, ff and the crossings fast_hot_lo (ff, 70 C, 1.08 V), fast_hot_hi (ff, 70 C, 1.32 V) and slow_cold (ss, 0 C, 1.08 V). It writes reports/stage1_op.md and runs in CI.

``make check``
   ``shasize check`` at tt, ss and ff, which sets every prediction of design/channel.tcl against ngspice and writes reports/predictions.md. It runs in CI.

``signoff run``
   ``signoff run signoff/channel.toml``, in CI. Stage 1 and the bias block are extracted, and the channel runs on its schematic with 40 mismatch samples at tt. The figures quoted are from the run on the committed design of this change.

``crossing runs``
   ``signoff sim signoff/channel.toml ac noise dc --schematic --samples 0`` at ff with ``--at temp=70 --at vdd=1.08,1.32`` and at ss with ``--at temp=0 --at vdd=1.08``, on the committed design, outside CI.

``skewed runs``
   Copies of the op and prloop decks that ``signoff run`` writes at tt, in which a sed script replaced the MOS corner (mos_sf or mos_fs), the temperature and the supply, run with ngspice directly outside CI, because the sign-off corners are tt, ss and ff only. The op copies also print the sinks' currents, which equal the followers'.

``mismatch draw``
   ``signoff sim signoff/channel.toml op --schematic --samples 240`` outside CI, of which samples 41 to 240 use seeds CI does not (doc/stage2.md).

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
     - Gate current of the thin-oxide pair: its shot noise reached 28 uVrms in the first plan.
     - serious
     - The tables carry ig, sigs and sigd, and the sizing counts gate and pseudo-resistor shot noise as terms of their own when it picks the pair.
     - tests/lookup.test (ig by name). ``make check`` holds each noise term at tt, ss and ff (reports/predictions.md).
   * - 2
     - The gate current lifts the OTA input above its output and starves the tail.
     - serious
     - The gate-biased element carries it with a drop of 11 to 72 mV, and the common-mode reference is set from the predicted drop.
     - ``make op`` (tail VSD, drop band, VDS margins). dc rows of the channel sign-off: tail VSD at least 0.185 V.
   * - 3
     - The noise gain left out the pair's gate capacitance.
     - serious
     - Cp is cgg plus cgsol and cgdol from the tables.
     - tests/lookup.test (cgdol). ``make check``: stage-1 total noise within 1.3% at tt.
   * - 4
     - The pair's gate-drain overlap sits across Cf.
     - serious
     - The Cin count is centred with cgdol and wiring counted across Cf.
     - ``make check`` (stage gains). Unit test stage-7.2 (stage-1 gain within 1%).
   * - 5
     - Two values for Cf.
     - minor
     - One unit per stage in design/channel.tcl, read by netlist and layout.
     - The netlist and layout generators read stage1.cap.
   * - 6
     - Halving the input width cannot fail the noise row.
     - serious
     - The design is not weakened. The predicted half-width channel lies under 10 uVrms (reports/noise.md).
     - The fault waits for the channel layout (shasize:fault-half-width).
   * - 7
     - Removing two Cf units moves the gain less than the plan said.
     - serious
     - Five Cf units a side; the closed form gives +1.9 dB for one Cf two units short.
     - None yet (shasize:fault-cf-units).
   * - 8
     - Pseudo-resistor range from fast-hot to slow-cold.
     - serious
     - The gate-biased element tracks the pair from a replica, so the channel edge stays between 100.0 and 177.3 Hz over the corners and crossings.
     - f_low rows of the channel sign-off; crossing runs (175.5 and 177.3 Hz at ff, 70 C).
   * - 9
     - Headroom at ss and 1.08 V, and fingers outside the model range.
     - minor
     - One MOS writer refuses fingers and lengths outside the kit's range, the thick-oxide NMOS from 0.45 um.
     - tests/netlist.test, tests/stage.test. ``make op`` at ss and slow_cold.
   * - 10
     - PSRR on a symmetric netlist gives rounding noise or a dB error.
     - minor
     - The psrr and cmrr benches floor their gains at 1e-12 V/V.
     - Unit test benches-2.1. psrr rows: 138.2 to 151.6 dB.
   * - 11
     - Bias current at the hot crossing with rhigh.
     - serious
     - The reference uses rppd, and its current is predicted 26% up at ff, 70 C.
     - ``make op`` at fast_hot_hi. Op bench outside CI: 5.95 uA at ff, 70 C, 1.32 V.
   * - 12
     - CI time.
     - serious
     - Sign-off runs stage 1 and the bias block extracted and the channel on its schematic.
     - .ci/run prints each group's minutes (reports/ci_minutes.txt).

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
     - Replaced by the gate-biased element, whose current tracks the pair.
     - stage1_f_low rows at 27 conditions on the extracted stage 1 (82.6 to 139.8 Hz).
   * - R2
     - No output load is defined.
     - serious, held
     - 1 pF a side (channel.load_max); stage 1 is sized into stage 2's input.
     - Unit test benches-1.3. f_high rows: at least 22.0 kHz.
   * - R3
     - A burst energy bench hides the preamp's static power.
     - serious, held
     - The energy per decision covers a whole 50 us period.
     - The comparator is not built yet (shasize:comparator).
   * - R4
     - The comparator's input common mode is undefined.
     - serious, held
     - 0.35 to 0.6 V, and every comparator bench runs at both ends.
     - The comparator is not built yet (shasize:comparator).

Cases of the review of the built stage 1
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - S1
     - Mismatch samples land in a dead state with the diode pseudo-resistor.
     - serious
     - The gate-biased element holds the node at 1.45 nS at tt, and every deck turns the transient fallback off.
     - stage1 mismatch rows of ``signoff run`` (40 of 40). Unit test ngspice-2.10.
   * - S2
     - Power-up is slow.
     - serious
     - Not fixed by the element, which passes only a few hundred picoamperes. A power-on reset comes next.
     - stage1_startup rows, open (shasize:input-settling).
   * - S3
     - Stage 1 alone nearly fills the channel's low-edge limit.
     - serious
     - The budget is split into shares of 264.7 Hz (stage 1) and 105.9 Hz (stage 2).
     - stage1_f_low rows. Unit tests stage-9.1 to 9.7 and 11.1.
   * - S4
     - A transient with cap_cmim drifts the gate nodes.
     - moderate
     - The cause is ngspice's default gmin. Every deck sets gmin to 1e-15.
     - Unit test stage-12.1.
   * - S5
     - The CMRR stretch row reads under 80 dB in mismatch.
     - minor (stretch)
     - Recorded. Mismatched low edges convert common mode, and the layout couples gp and gn unequally.
     - cmrr rows: 61.9 dB worst of 40 samples on the schematic, 122.1 dB without mismatch (shasize:cmrr-floor).

Survivors of a random fault draw
--------------------------------

A random draw at review (seed 20261224) made eight single-device changes to the diode-era stage 1 and bias block. The stage-1 rows caught three. This is a score, not a gate of CI, and it was not repeated on the gate-biased element.

.. list-table::
   :header-rows: 1
   :widths: 18 40 18 24

   * - change
     - what moves
     - matters to the specification
     - caught by
   * - bias reference xmn2 at half width
     - The reference falls 30% and the cascodes leave saturation.
     - yes, cascodes in triode
     - ``make op``
   * - CMFB pair device xmc3 at half width
     - The output common mode falls 18 to 30 mV.
     - no, it eats margin
     - none
   * - xmc3 at twice its width
     - The output common mode rises and the tail VSD falls to 0.155 V at slow-cold.
     - no, it eats margin
     - none
   * - stage-1 input unit xcin_n3 removed
     - CMRR falls to 61.9 dB without mismatch.
     - yes, the CMRR stretch row
     - the channel's cmrr bench, a stretch row
   * - cascode xm5 at twice its length
     - Load and cascode margins move by up to 7 mV.
     - no, it eats margin
     - none

Review of the two-way pseudo-resistor
-------------------------------------

The diode element these findings concern is replaced by the gate-biased element. Each row says what still holds.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - P1
     - The diode element's input nodes settle slowly.
     - moderate
     - Superseded by the gate-biased element, which needs a power-on reset.
     - shasize:input-settling.
   * - P2
     - The 1 kHz start-up criterion hides a slow 250 Hz edge.
     - moderate
     - Rows at 250 Hz stand beside the 1 kHz rows.
     - stage1_startup_band rows, open (10 to 32 ms).
   * - P3
     - The start-up bench stopped on a time step too small.
     - moderate
     - reltol 1e-4 and a 2 us largest step, and no figure from a run that stops early.
     - Unit test startup-bench. The channel bench still stops at ss, 0 C after a 1 ms ramp (shasize:input-settling).
   * - P4
     - No margin on the low edge at ff, 70 C.
     - moderate
     - The bench refers both edges to the passband peak, as the shares are derived.
     - stage1_f_low rows: 139.8 Hz worst against 264.7 Hz.
   * - P5
     - Stage-1 noise at ff, 70 C, 1.08 V is above its share with margin.
     - minor
     - Accepted. The crossings are held to the limit itself.
     - stage1_noise row: 9.07 uVrms against 9.5 uVrms.
   * - P6
     - The default gmin falls back to a transient at ss, 0 C.
     - minor
     - signoff/channel.toml sets gmin for every simulation, and shasize fails on the fallback.
     - Unit tests ngspice-2.10 and stage-12.1.
   * - P7
     - A 100 mV common-mode step takes the tail VSD to 83 mV for a few milliseconds.
     - minor
     - Recorded for the diode element, not rerun with the gate-biased one.
     - None.
   * - P8
     - The split mixed edge definitions.
     - minor
     - The bench and the shares use peak-referred edges.
     - Unit tests stage-9.1 to 9.7 and 11.1.

The channel on its schematic
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - Q1
     - With the fallback off, 3 of 40 samples and the slow-cold start-up state found no operating point.
     - serious
     - The gate-biased element replaced the diode pseudo-resistor, and every deck puts 1 fS from every node to ground, because the inner node of a stacked element device floats in the solver's first steps (doc/stage2.md).
     - Channel sign-off: 40 of 40 samples. Mismatch draw: 200 of 200 (doc/stage2.md).
   * - Q2
     - THD of -49.2 dB at tt and -39.6 dB at ff against the -56 dB stretch row.
     - moderate (stretch)
     - The element count comes from a THD estimate at slow-cold.
     - thd row: -69.5 dB worst at tt, ss and ff, -72.2 dB at slow-cold.
   * - Q3
     - The gain sat up to 0.7 dB above prediction and touched 47 dB at slow-cold.
     - moderate
     - The gain now lies 0.15 dB above its prediction (46.27 against 46.12 dB at tt).
     - gain rows: 46.23 to 46.30 dB. Crossing runs: 46.33 dB at slow-cold.
   * - Q4
     - The channel's low edge at fast-hot was 278.5 Hz.
     - moderate
     - The element tracks the pair over temperature.
     - Crossing runs: 175.5 and 177.3 Hz at ff, 70 C.
   * - Q5
     - The high edge lies under the prediction.
     - minor
     - Recorded. It stays twice the 10 kHz row.
     - f_high rows: at least 22.0 kHz. ``make check``: stage-2 high edge 15 to 16% under its prediction.
   * - Q6
     - Stage 2's input nodes settle slower than stage 1's.
     - moderate
     - A power-on reset ties every OTA input to its output until 1 ms after the supply is up. After release each input still drifts by its final drop, which only the pair's gate current can charge (doc/stage1_input_nodes.md, six recorded attempts).
     - startup rows, open (shasize:input-settling). The stage-1 start-up rows and the channel's 1 kHz gain rows are met. Its 250 Hz gain rows are not (7 to 32 ms).

Review of the gate-biased pseudo-resistor
-----------------------------------------

Findings G1 to G5 came from the review of the changed plan, before the element was built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - G1
     - The follower's sink can run out of VDS at slow-cold, where VCM is lowest.
     - serious
     - shasize holds VCM between the sink floor and the tail ceiling at slow-cold, and the sink is a thick-oxide device.
     - dc_sink rows: at least 0.299 V at tt, ss and ff, 0.184 V at slow-cold. thd_tone_slow_cold (206.9 mV) and thd_sink_slow_cold (0.147 V at the peak).
   * - G2
     - The follower current follows the NMOS-PMOS threshold gap.
     - serious
     - Followers of 10 um length and the 0.25 uA line of pr.supply_budget at fs hot.
     - Skewed runs of the op bench: followers 0.118 uA at fs, 70 C; supply 5.77 uA at fs, 70 C and 5.95 uA at ff, 70 C, 1.32 V.
   * - G3
     - The reset switch cuts the OTA's phase margin while rst is high.
     - minor
     - The switch is 0.15/10 um, near 1 MOhm. On the schematic the same bench gives 71.5 to 73.3 degrees for stage 1 with it and 79.4 to 87.8 degrees with a 0.15/1 um switch (`signoff sim` outside CI), so the 30 degrees estimated for the shorter switch was not reproduced.
     - rstloop_pm1 and rstloop_pm2 rows in the sign-off run: 70.3 to 72.1 degrees for stage 1 and 82.4 to 97.5 degrees for stage 2 at tt, ss and ff, each stage's loop broken at its fbp and fbn ports with rst high.
   * - G4
     - A stack adds no linearity.
     - minor
     - The element count is chosen from the THD estimate at slow-cold, and a stack only sets I0.
     - thd_slow_cold row (-72.2 dB). reports/stage2_sizing.md gives the estimate of each candidate.
   * - G5
     - The plan's element equation was 1.67 times off.
     - minor
     - shasize uses (I0^2 - Ig^2) / (2 I0 UT) with Ig read at the pair's bias.
     - ``make check`` holds every element's conductance within 12.5% and each low edge within 7.5% at tt, ss and ff. tests/pseudo.test checks the chain against the closed form.

A fresh review of the element and its loop
------------------------------------------

A reviewer given only the specification and the changed plan looked for faults in the built element, the replica loop and their start-up, on the schematic at the corners and the skewed crossings. Findings V1 to V6 are theirs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - V1
     - The replica loop's phase margin is weak at sf, 70 C.
     - serious
     - The replica branch carries three copies of its follower and sink, which lowers the impedance of the replica's gate node.
     - prloop rows: at least 79.5 degrees at tt, ss and ff. Skewed runs: 65.1 degrees at sf, 70 C, 1.08 V, 77.0 at sf, 0 C and 80.5 at fs, 70 C.
   * - V2
     - The followers exceed their supply line at fs, 0 C.
     - moderate
     - Not fixed. The total supply holds (4.97 uA).
     - Skewed runs of the op bench: followers 0.50 uA at fs, 0 C against 0.25 uA (shasize:pr-supply-cold).
   * - V3
     - An lv NMOS mirror leaks at ff, 70 C and lifts the replica current.
     - serious
     - The mirror is thick-oxide.
     - ``make check``: the mirror currents within 3% at tt, ss and ff.
   * - V4
     - Stage 2's drop nears 100 mV at ff, 70 C.
     - moderate
     - stage2.ig_ratio_min of 3 keeps I0 three times the gate current.
     - dc rows (41.7 mV at ff). Crossing runs: 70.7 mV at ff, 70 C, 1.32 V.
   * - V5
     - vpr nears zero at hot corners, where an lv sink is too strong.
     - serious
     - The sink is thick-oxide, which puts vpr between 0.34 and 0.59 V over the corners and crossings (design/channel.tcl, pr.vpr).
     - prloop rows, dc_sink rows.
   * - V6
     - The loop amplifier's current was outside the supply budget.
     - minor
     - Counted in the bias block's supply.
     - ``make check``: bias supply within 1% at tt and ss.
