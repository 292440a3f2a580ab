# Stage 1 input nodes

Each OTA input of stage 1 (gp, gn) sits behind about 34 pF of input and feedback capacitance and is held at DC only by its pseudo-resistor. The thin-oxide input pair leaks tens of picoamperes of gate current into that node, and the pseudo-resistor must carry it to the output (outn, outp) with a small drop while its conductance across Cf sets the stage's low edge.

## Gate-biased element

Each element is two lv PMOS devices in series whose sources and n-well join at a middle node m, with both gates on a node g. An lv NMOS follower (drain vdd, gate m, source g) and a thick-oxide NMOS sink (gate vpr) hold g one VSG below m, and the follower draws nothing from m. Each device then carries I0 in weak inversion at the VSG that the bias block's replica loop sets, and an element conducts like a resistor of 2 UT / I0 near zero drop. Its gate current Ig flows through both devices, one forward and one reverse, so the element's conductance is (I0^2 - Ig^2) / (2 I0 UT) and its drop 2 UT atanh(Ig / I0). I0 must stay well above Ig, and shasize holds I0 at least stage1.ig_ratio_min (2) times the largest device current over every corner and crossing.

| instance | drain | gate | source | body |
|---|---|---|---|---|
| xpa_p1_1 | gp (or the previous element) | prp1_g | prp1_m | prp1_m |
| xpb_p1_1 | outn (or the next element) | prp1_g | prp1_m | prp1_m |
| xpf_p1_1, xpf_p1_2 | vdd, then the stack node | prp1_m | stack node, then prp1_g | vss |
| xps_p1_1 (thick oxide) | prp1_g | vpr | vss | vss |

Stage 1 uses three elements in series a side, each device 6.4/10 um (design/channel.tcl, stage1.pr). The replica in the bias block is six fingers of the same device carrying 1/100 of a mirror unit from a tap of the common-mode divider, so I0 tracks the pair's current density over process and temperature. shasize picks the element from a trade between the low edge, the node's time constant, the noise and the THD estimate at slow-cold (reports/stage1_sizing.md).

The element holds the node at every corner and in every mismatch sample. In the sign-off run on the committed design the stage-1 drop lies between 21.1 and 27.4 mV over 40 samples at tt (stage1_drop rows), and the channel's dc bench gives 13.7 to 44.1 mV at tt, ss and ff and 60.4 to 61.0 mV at the fast-hot crossing (ff, 70 C), against the band of -30 to 100 mV (stage1.drop_min, stage1.drop_max). The tail keeps at least 0.199 V of VSD on the extracted stage 1.

## Simulation settings

Every deck that holds stage 1 sets `.option gmin=1e-15` and turns off ngspice's transient fallback for the operating point with `optran 0 1 1 0 1m 0`, so that a run without a true operating point fails. The element's conductance near zero drop (1.4 nS at tt) is three orders above that gmin, where the diode pseudo-resistor it replaces was held by femtoamperes. With the element, all 40 mismatch samples of the channel at tt and the start-up bench's final state at ss, 0 C, 1.08 V find their operating points, and a draw of 200 further samples outside CI is recorded in doc/stage2.md.

## Low-edge budget

The channel's low edge is the cascade of the two stages' edges. Stage 2's edge is held to 0.4 of stage 1's (stage2.f_low_ratio), which gives shares of 264.7 Hz for stage 1 and 105.9 Hz for stage 2 at a 300 Hz channel edge. Each stage is sized to its share less 10%. Each middle node carries the follower's gate and the element's own n-well, so it has capacitance to AC ground, and shasize takes the low edge and the pseudo-resistor noise from the ladder of device conductances and those capacitances. Above a few kHz an inner element's noise no longer divides over the whole chain, which raises stage 2's pseudo-resistor noise by about a third over the plain chain (doc/predictions.md). On the extracted stage 1 the edge lies between 82.6 and 139.8 Hz over the 27 corner, temperature and supply conditions of the stage1_f_low row, and between 91.8 and 117.2 Hz over 40 samples at tt.

## Noise

The element's noise current rises with its conductance, so it follows the low edge. The diode pseudo-resistor left the channel's edge near 67 Hz at tt and gave 2.11 uVrms of stage-1 pseudo-resistor noise, with 7.30 to 7.57 uVrms for the channel at tt, ss and ff. With the edge held between 100 and 200 Hz, the element gives 3.64 uVrms (reports/noise.md, predicted at tt), and the channel measures 8.03 to 8.25 uVrms at tt, ss and ff in the sign-off run, under the 10 uVrms row but above the diode design's 7.57. The kit's PMOS model adds to this, because its channel noise at zero drain voltage is 1.85 times 4kT gds (doc/predictions.md). A lower edge would lower the noise and lengthen the node's time constant, and the slow corner already sits at 100.0 Hz.

## Start-up

The element limits its current to a few hundred picoamperes, so it cannot charge the input node through half a volt after power-up. The input nodes are still far from their operating point at the end of the 60 ms start-up span, and the stage-1 start-up rows read 16 to 35 ms at tt, 17 to 34 ms at ss, 0 C, 1.08 V and 9 to 21 ms at ff, 70 C, 1.32 V at 1 kHz, and 10 to 32 ms at 250 Hz, against 10 ms (sign-off run on the committed design). The bench (benches/startup1.sp) ramps the supply in 1 us to 10 ms from every node at zero, with a 1 mV tone, and gives the time from the end of the ramp to the end of the last tone period more than 1 dB off. A power-on reset of the input nodes comes with the next change, and the rows stay open in signoff/pending until then.
