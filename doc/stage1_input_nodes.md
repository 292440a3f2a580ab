# Stage 1 input nodes

Each OTA input of stage 1 (gp, gn) sits behind about 33 pF of input and feedback capacitance and is held at DC only by its pseudo-resistor. The thin-oxide input pair leaks tens of picoamperes of gate current into that node (34 pA at tt, several times more at ff and 70 C), and the pseudo-resistor must carry it to the output (outn, outp) with a bounded drop. This note describes how the node is defined, how the low-edge budget is split between the two stages, and how start-up is measured.

## Pseudo-resistor

The first stage 1 used one diode-connected PMOS per side, source and well on the input node, gate and drain on the output. It conducts only while the input node is above the output. Below it, nothing but the gate leakage pulls the node up, so after power-up the input common mode needed 0.43 s (tt) to 1.57 s (ss, 0 C, 1.08 V) to settle, and ngspice could not find the operating point in 14 of 40 extracted mismatch samples at tt (the review of the built stage 1, cases S1 and S2 of doc/design_review.rst).

Each element of the pseudo-resistor is now a pair of equal diode-connected PMOS devices across the same two nodes, one each way, each in its own n-well tied to its source:

| device | drain and gate | source and well | conducts when |
|---|---|---|---|
| xpr_p1 | outn | gp | gp is above outn (carries the gate current) |
| xprr_p1 | gp | outn | outn is above gp (pulls the node up at power-up) |
| xpr_n1 | outp | gn | gn is above outp |
| xprr_n1 | gn | outp | outp is above gn |

In operation the input node sits above its output by the drop, so xprr has its gate on its higher terminal and conducts only its zero-VSG current, which carries part of the gate current. Its own conductance there is small, and it takes current from xpr, so the low edge falls a little (244 against 268 Hz without xprr at ff, 70 C, 1.32 V on the schematic, in the review of this change). It does raise the shot noise of the element, because the drop per device is smaller. shasize sizes both devices from simulated curves of the pair at every corner and crossing, counts their gate capacitance across Cf when it picks the Cin count, and includes the extra shot noise in its noise terms. The form in the committed design is 2/10 um (design/channel.tcl, stage1.pr).

A weaker reverse device was tried on the earlier sizing. With 0.3/10 um the start-up at ss, 0 C, 1.08 V took 32 ms, and with 0.15/10 um 60 ms, against 7 ms for the equal device. The equal device is kept, at the cost of about 0.27 uA more tail current, which the noise budget at the fast-hot crossing asked for once the extra shot noise was counted.

## Simulation settings

ngspice's default gmin of 1e-12 S is of the order of the conductance that holds the input node. With it, the operating point failed in some mismatch samples even with the two-way element, and a transient from a valid operating point drifted gp down by about 50 mV in 50 ms and 125 mV in 200 ms. Every deck that holds stage 1 sets `.option gmin=1e-15`, and turns off ngspice's transient fallback for the operating point with `optran 0 1 1 0 1m 0`, so that a run without a true operating point fails. The decks once skipped the plain Newton solve (noopiter) as well, but with the fallback off that failed more mismatch samples of the channel than starting from it. With gmin at 1e-15 S the same transient moves gp by 2.2 mV or less in 200 ms (case S4 of doc/design_review.rst). Before the fallback was turned off, the plain Newton solve from zero failed in one stage-1 sample in 40, in the bias block's resistor chain, and skipping it converged in all 300 extracted samples of the mismatch draw at tt. With the fallback off, the stage-1 mismatch rows of the sign-off run hold in 40 of 40 samples from the plain Newton solve. A run whose log shows the transient fallback is an error in shasize's own runs.

## Low-edge budget

The channel's low edge is the cascade of the two stages' first-order edges. Stage 2's edge is held to a fixed fraction of stage 1's (spec/channel.spec, stage2.f_low_ratio, 0.4), and shasize solves (1 + (f1/f)^2)(1 + (f2/f)^2) = 2 at f = 300 Hz for the two shares. That gives 264.7 Hz for stage 1 and 105.9 Hz for stage 2. Each stage is sized to its share less the 10% margin, and the project's stage1_f_low rows hold stage 1 to its share at every corner and crossing.

## Start-up

The start-up bench (benches/startup1.sp) starts every node at zero and ramps the supply in 1 us to 10 ms, with a 1 mV tone on the inputs (1 kHz, or 250 Hz under stage 1's share). The output amplitude is read one tone period at a time against the small-signal gain at the operating point, and the figure is the time from the end of the ramp to the end of the last period more than 1 dB off. The target is 10 ms at tt, at ss, 0 C, 1.08 V and at ff, 70 C, 1.32 V. The transient runs with reltol 1e-4 and steps of at most 2 us, because coarser settings let the run stop on a time step too small for some ramps between 10 us and 1 ms, and a run that stops early gives no figure.

After a fast ramp the input node starts well below its output and rises through xprr. While it rises, xprr's conductance across Cf is a low edge of its own, and it falls as the charging current decays. The gain at 1 kHz is within 1 dB once that edge is under 509 Hz, which for a node charged through an exponential device happens after about (Cin + Cf + Cp) / (2 pi Cf 509 Hz), near 5 ms here (design/channel.tcl, stage1.startup_s). The estimate holds only while xprr is strong enough to reach that regime, which the weaker devices above were not.

Two things are not fixed by xprr. First, the input node itself settles slowly. It comes within 10 mV of its operating point 0.24 s (tt) to 1.2 s (ss, 0 C, 1.08 V) after a 1 us ramp on the schematic (the review of this change), because neither device pulls hard while the drop lies between zero and its final value. Second, the rising node's low edge lies above 300 Hz for roughly the first 10 ms (near 390 Hz at 4 to 8 ms at ss in the review of this change), so a 250 Hz tone takes 16 to 36 ms to come within 1 dB (`signoff run`, stage1_startup_band rows). The bench runs at both tones, and the 250 Hz rows stay open. A power-on precharge of gp and gn is the next attempt.
