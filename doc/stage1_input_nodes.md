# Stage 1 input nodes

Each OTA input of stage 1 (gp, gn) sits behind about 34 pF of input and feedback capacitance and is held at DC only by its pseudo-resistor. The thin-oxide input pair leaks tens of picoamperes of gate current into that node, and the pseudo-resistor must carry it to the output (outn, outp) with a small drop while its conductance across Cf sets the stage's low edge.

## Gate-biased element

Each element is two lv PMOS devices in series whose sources and n-well join at a middle node m, with both gates on a node g. An lv NMOS follower (drain vdd, gate m, source g) and a thick-oxide NMOS sink (gate vpr) hold g one VSG below m, and the follower draws nothing from m. Each device then carries I0 in weak inversion at the VSG that the bias block's replica loop sets, and an element conducts like a resistor of 2 UT / I0 near zero drop. Its gate current Ig flows through both devices, one forward and one reverse, so the element's conductance is (I0^2 - Ig^2) / (2 I0 UT) and its drop 2 UT atanh(Ig / I0). I0 must stay well above Ig, and shasize holds I0 at least stage1.ig_ratio_min (2) times the largest device current over every corner and crossing.

| instance | drain | gate | source | body |
|---|---|---|---|---|
| xpa_p1_1 | gp (or the previous element) | prp1_g | prp1_m | prp1_m |
| xpb_p1_1 | fbn, which the channel joins to outn (or the next element) | prp1_g | prp1_m | prp1_m |
| xpf_p1_1, xpf_p1_2 | vdd, then the stack node | prp1_m | stack node, then prp1_g | vss |
| xps_p1_1 (thick oxide) | prp1_g | vpr | vss | vss |

Stage 1 uses three elements in series a side, each device 6.4/10 um (design/channel.tcl, stage1.pr). The replica in the bias block is six fingers of the same device carrying 1/100 of a mirror unit from a tap of the common-mode divider, so I0 tracks the pair's current density over process and temperature. shasize picks the element from a trade between the low edge, the node's time constant, the noise and the THD estimate at slow-cold (reports/stage1_sizing.md).

The element holds the node at every corner and in every mismatch sample. In the sign-off run on the committed design the stage-1 drop lies between 20.7 and 27.7 mV over 40 samples at tt (stage1_drop rows), and the channel's dc bench gives 13.7 to 44.1 mV at tt, ss and ff and 60.2 to 60.9 mV at the fast-hot crossing (ff, 70 C), against the band of -30 to 100 mV (stage1.drop_min, stage1.drop_max). The tail keeps at least 0.199 V of VSD on the extracted stage 1.

## Simulation settings

Every deck that holds stage 1 sets `.option gmin=1e-15` and turns off ngspice's transient fallback for the operating point with `optran 0 1 1 0 1m 0`, so that a run without a true operating point fails. The element's conductance near zero drop (1.4 nS at tt) is three orders above that gmin, where the diode pseudo-resistor it replaces was held by femtoamperes. With the element, all 40 mismatch samples of the channel at tt and the start-up bench's final state at ss, 0 C, 1.08 V find their operating points, and a draw of 200 further samples outside CI is recorded in doc/stage2.md.

## Low-edge budget

The channel's low edge is the cascade of the two stages' edges. Stage 2's edge is held to 0.4 of stage 1's (stage2.f_low_ratio), which gives shares of 264.7 Hz for stage 1 and 105.9 Hz for stage 2 at a 300 Hz channel edge. Each stage is sized to its share less 10%. Each middle node carries the follower's gate and the element's own n-well, so it has capacitance to AC ground, and shasize takes the low edge and the pseudo-resistor noise from the ladder of device conductances and those capacitances. Above a few kHz an inner element's noise no longer divides over the whole chain, which raises stage 2's pseudo-resistor noise by about a third over the plain chain (doc/predictions.md). On the extracted stage 1 the edge lies between 82.6 and 139.8 Hz over the 27 corner, temperature and supply conditions of the stage1_f_low row, and between 93.1 and 119.5 Hz over 40 samples at tt.

## Noise

The element's noise current rises with its conductance, so it follows the low edge. The diode pseudo-resistor left the channel's edge near 67 Hz at tt and gave 2.11 uVrms of stage-1 pseudo-resistor noise, with 7.30 to 7.57 uVrms for the channel at tt, ss and ff. With the edge held between 100 and 200 Hz, the element gives 3.64 uVrms (reports/noise.md, predicted at tt), and the channel measures 8.03 to 8.25 uVrms at tt, ss and ff in the sign-off run, under the 10 uVrms row but above the diode design's 7.57. The kit's PMOS model adds to this, because its channel noise at zero drain voltage is 1.85 times 4kT gds (doc/predictions.md). A lower edge would lower the noise and lengthen the node's time constant, and the slow corner already sits at 100.0 Hz.

## Start-up

A gate-biased element limits its current to a few hundred picoamperes, so on its own it cannot charge the 34 pF input node through half a volt after power-up. Each OTA input of both stages therefore has an lv NMOS reset switch to its own output (gp to outn, gn to outp, 0.15/10 um, reset.w_um and reset.l_um), closed while the channel's rst input is high. rst is high from power-up until 1 ms after the supply is up (reset.hold_ms) and falls in 1 us (reset.fall_us). The switch's on-resistance, near 1 MOhm, sits inside the OTA loop against the input node while rst is high. The rstloop bench breaks each stage's loop between its outputs and its feedback network (the stage's ports fbp and fbn) and gives a phase margin of 70.3 to 72.1 degrees for stage 1 and 82.4 to 97.5 degrees for stage 2 at tt, ss and ff in the sign-off run on the committed design.

With the reset, every stage-1 start-up row is met on the extracted stage 1 in the sign-off run. The 1 kHz gain is within 1 dB 0.9 to 1.9 ms after the ramp, and the 250 Hz gain 2.0 to 6.0 ms after it, over ramps of 1 us to 10 ms at tt, at ss, 0 C, 1.08 V and at ff, 70 C, 1.32 V. The channel's 1 kHz gain comes within 1% of its small-signal value 3.0 to 6.0 ms after 1 us and 1 ms ramps at the same three conditions. Its 250 Hz gain takes 7.0 to 12.0 ms at tt and at ss, 0 C, and 31 to 32 ms at ff, 70 C, because 250 Hz lies near both stages' low edges, which follow the elements' conductance, and that follows the drop while the inputs drift (below).

The input nodes themselves are slower. While rst is high the switch holds each input at its output, so the drop across the element is zero. In the final state the element carries the pair's gate current Ig at a drop Vf near Ig/g (26 mV in stage 1 at tt, and about 60 mV at ff, 70 C). After release only Ig charges the node towards Vf, because the element's current flows the other way, so the node needs at least C (Vf - 10 mV) / Ig to come within 10 mV. With Cin and Cf alone for C, and Ig and Vf as predicted at tt in design/channel.tcl, that is 12.7 ms in stage 1 (32.1 pF, 40.8 pA, 26.2 mV) and 16.6 ms in stage 2 (4.65 pF, 5.17 pA, 28.5 mV). No schedule of switch or element conductance beats this bound, since a conductance can only take current away from the node. In the simulation the element's own conductance slows the approach further, to a time constant of C/g (23 ms in stage 1 at tt). In stage 2 the nodes between the elements of the chain are also still charging when rst falls, which pulls the input down by up to 10 mV before it recovers.

We tried six changes, each run with the channel start-up bench at the three start-up conditions after a 1 us ramp. The table gives the time for stage 1's input (gp1) and stage 2's input (gp2) to come within 10 mV of the operating point, and for the 1 kHz gain to come within 1%. A figure of 60.0 ms means still outside at the end of the span.

| run | change | tt: gp1, gp2, gain (ms) | ss, 0 C, 1.08 V | ff, 70 C, 1.32 V |
|---|---|---|---|---|
| A0 | the built reset, 1 ms after the ramp | 23.9, 60.0, 3.0 | 6.2, 60.0, 4.0 | 26.2, 40.6, 5.0 |
| A1 | rst released 0.1 ms after the ramp | 23.1, 60.0, 4.0 | 12.1, 60.0, 5.0 | 25.1, 41.9, 3.0 |
| A2 | rst falling over 5 ms, so that the switch conductance steps down without a jump | 25.8, 60.0, 9.0 | 7.9, 28.9, 9.0 | 28.6, 42.9, 12.0 |
| A3 | every element device twice as wide, a smaller drop and twice the conductance | 4.7, 16.1, 3.0 | 0.1, 27.8, 4.0 | 10.8, 17.1, 3.0 |
| A4 | rst held 5 ms after the ramp | 27.9, 60.0, 8.0 | 10.3, 18.8, 7.0 | not run |
| A5 | a reset switch also on every node between elements | 23.8, 60.0, 4.0 | 6.8, 18.6, 3.0 | 26.2, 40.5, 7.0 |
| A6 | an lv NMOS on each input (5/1 um in stage 1, 0.5/1 um in stage 2, the rest on vss) whose gate current cancels the pair's | 0.1, 0.0, 3.0 | 1.1, 56.1, 4.0 | 13.5, 19.1, 16.0 |

An earlier or a slower release changes little, as the bound says. A3 halves the drop and the time constant together, which brings stage 1 within 10 ms at tt and at ss, 0 C, but not at ff, 70 C. It also puts the channel's low edge at 299.5 Hz at ff against the 300 Hz row and raises the noise to 8.76 to 9.05 uVrms at tt, ss and ff (`signoff sim` of the ac and noise benches on the changed schematic), so the low-edge row leaves no room for the 2.5 times the conductance that ff, 70 C would need. A4 and A5 show that the chain's inner nodes cause stage 2's dip at ss, 0 C (60 ms down to 19 ms), but neither helps at tt or at ff, 70 C, where the drift of the drop decides. The runs were made outside CI with decks written from the channel start-up bench and dc bench (the committed cells, with the change of each row made in a copy).

A6 removes most of the drop instead, so that the reset leaves each input near its final value. At tt every node is within 10 mV as rst falls. The NMOS's gate current does not track the pair's, though. In the channel's dc bench the stage-1 drop falls from 26.6 to 8.6 mV at tt, but from 60.9 to -43.1 mV at ff, 70 C, and the stage-2 drop turns to -50.2 mV there. Both lie outside the drop band of -30 to 100 mV, and the 1 kHz gain then takes 16 ms. Narrower devices trade tt against ff, 70 C. With 3 um the stage-1 drop is 15.2 mV at tt and -15.2 mV at ff, 70 C, and with 2 um 18.5 mV and 2.6 mV, while stage 2's stays at -24 mV or below at ff, 70 C even at 0.2 um. No width holds both ends within 10 mV. A6 also raises the noise to 8.16 to 8.50 uVrms at tt, ss and ff, because the added gate current brings its own shot noise.

What is left is a reset that leaves the drop at its final value, which needs a voltage that tracks Ig/g over process and temperature, or a current into each input that tracks Ig over process and temperature, which the NMOS of A6 does not. Neither is built. The channel start-up rows therefore stay open with these figures, and the built design keeps A0.
