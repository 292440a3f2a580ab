# What shasize predicts, and what it took to hold it to ngspice

`shasize check` (`make check`) sets every figure that `shasize size` predicts for the bias block, stage 1 and stage 2 against ngspice runs of the committed netlists at tt, ss and ff, and fails past 20%. Its table is reports/predictions.md. On the committed design, with the gate-biased pseudo-resistor, `make check` gives 282 figures, 272 within 10% and none past 20%. This note records each prediction that missed when the check was first run, its cause and the mend, in the order they were found. Every figure here comes from `shasize check` runs on the netlists of the day.

## The first run

At tt, with the predictions as they stood after stage 2 was sized, 59 figures ran and two lay past 20%:

| figure | predicted | simulated | error |
|---|---|---|---|
| stage-1 unity-gain frequency | 964 kHz | 2.634 MHz | +173% |
| stage-2 gate shot noise | 1.783 uVrms | 2.179 uVrms | +22.2% |

Stage 1's gate shot noise (+15.9%), its high edge (-13.1%) and its pair flicker noise (-7.9%) also lay past the 10% aim.

## Stage 1's load is stage 2's input, not its input capacitors

Stage 1 was predicted into stage 2's Cin to ground (4.9 pF) plus its own Cf in series with its input side. Stage 2 is a closed loop, so its input node is a virtual ground only well below its own high edge. Above that the load is Cin in series with stage 2's gate node (its Cf and Cp, 0.35 pF), and near stage 2's edge the load has a real part as well. shasize now takes stage 2's input admittance, Y = jw Cin (jw (Cf + Cp) + Cf wu) / (jw Ctot + Cf wu) with wu stage 2's own unity-gain frequency, and finds stage 1's unity-gain frequency and closed-loop high edge by bisection on the loop (`shasize::stage::loop_edges`). The stage-1 unity-gain frequency went to -5.8% at tt and its high edge to +3.4%. Stage 2, into a grounded load, is computed by the same code, where it reduces to gm / 2 pi C and beta times that.

## Gate shot noise is PSP's sigs plus sigd, not 2q Ig

The sizing took the pair's gate shot noise as 2q times its net gate current. PSP counts the gate-to-channel and overlap currents of each edge apart, and at the pair's bias the drain-side parts flow in opposite senses: a single stage-1 finger at the stage-1 operating point carries Igd = 0.45 pA while PSP's sigd is 3.1 times 2q Igd, and the device's gate noise is 1.34 times 2q Ig in all (an ngspice op of one 9.15/3.5 um finger, read with `show`). The tables now carry sigs and sigd, and the sizing reads the gate noise from them at the pair's VSD. Stage-1 gate shot noise went to -0.4% and stage 2's to -3.0% at tt.

## Table values between grid points are interpolated in their logarithm

With the gate shot mended, the sizing moved stage 1 to a larger tail current, because the pair flicker noise was still overstated. Its table sfl at the pair's point was 6.84e-22 A^2 against 5.92e-22 from the device in the channel. A run of single fingers from 0.5 to 10 um at the same current density put the finger-width effect on sfl under 1% between 5 and 9.15 um, so the 5 um-finger tables were not the cause. The cause was linear interpolation: in weak inversion the drain current grows about twice per 25 mV step of the tables, and its square, the flicker density, about four times, so a straight line between two points overstates the middle by up to 5% and 20%. Across L, the pair at 3.5 um sat between the 3 and 4 um rows, where a straight line overstates 1/L^2 by 6%. The lookup now interpolates id, gm, gds, gmb, sid and sfl in their logarithm in VGS, and in the logarithm of value and L across L, and keeps the other columns linear. sfl at the same point came to 5.92e-22. The bias reference current, which the sizing finds from the same tables, moved from 0.2722 to 0.2631 uA against 0.2609 uA in ngspice.

## Each corner at its own current

The noise, gain and low edge at each corner and crossing were predicted at the tt current, while the bias block's reference current at fast-hot is predicted 26% above tt (bias.iref_max_ua, 0.3307 against 0.2631 uA). Every corner of the sizing now runs at the current the bias block gives there.

## The diode pseudo-resistor's noise was simulated as an element

The diode elements of the first design were each run alone in ngspice at eleven currents per corner, because the single-device shot formula overstated a stacked diode by about 10%. That curve went with the diode element.

## The gate-biased element

When the gate-biased element and its replica loop were first checked, 74 figures lay past 20%. Five causes were found, in this order.

| cause | worst before | mend |
|---|---|---|
| The stack table was measured at a VGS of 0.15 V with the PMOS body on the drain, so the forward-biased body diode leaked at 70 C and the mirror's source stack, at a VGS near 0.38 V, carried half the predicted current at ss. | replica current at ss -50% | The stack run sweeps five VGS from 0.1 to 0.5 V with each PMOS body on its source, and records the drain-side device's gm/ID against a single device. |
| Elements narrower than the tables' 5 um finger carry more per um (1.30 times at 1 um at ff, 0 C). | stage-2 element conductance at ff +38% | The narrow-width share is taken linear in 1/W between the 1 um figure and the 5 um finger. |
| The kit's PMOS model carries a thermal noise coefficient of 1.85 (fnto in its parameter file), so a device at zero VDS is 1.85 times noisier than 4kT gds. | stage-1 pseudo-resistor noise +36% | The stack run measures that ratio at zero VDS, and the element's noise is scaled by it. |
| Each element's middle node has capacitance to ground (the follower's gate and the element's n-well). Above g / (2 pi C), a few kHz in stage 2, an inner element's noise no longer divides over the chain. | stage-2 pseudo-resistor noise +21 to +25% | The noise is solved on the ladder of device conductances and middle-node capacitances and integrated over the band. |
| The element trade scaled the tt I0 with the replica's current, which misses the narrow-width share's change with temperature and the rise of I0 with the middle node, half the drop above the output common mode (the follower's body effect). The final figures took the loop at a density of I0 over the device width, which a stack does not carry. The chosen stage-2 element's low edge at ff came out a third above what the trade had judged, 106.1 Hz against a share of 105.9 Hz. | stage-2 element conductance -15 to -18% | The trade takes each corner's I0 from the element's own width and stack shares and its middle node, and the final figures take the loop at the replica's own density. |

After the five mends the element conductances lie within 12.5%, the drops within 6.8%, the low edges within 7.5% and the pseudo-resistor noise within 9.6% of ngspice at tt, ss and ff.

## What changed in the design

The mends moved the sizing. Stage 1's pair went from 109.8/3.5 um to 105.6/3 um a side, its tail from 12 to 13 mirror units (3.27 to 3.42 uA) with the reference current at 0.2631 uA, and stage 2 from 82 to 81 Cin units. The predicted channel supply current went from 5.85 to 5.92 uA at tt. With the gate-shot mend alone the sizing had asked for a 3.81 uA tail, with the logarithmic lookup added 3.68 uA, and with each corner at its own current 3.42 uA.

## Not judged

The start-up pull-up of the bias block leaks a current that shasize bounds but does not set, so the check shows it beside the estimate and does not judge it: 0.36 pA at tt, 0.08 pA at ss and 2.1 nA at ff (1.32 V, 0 C), where vbp lies 0.39 V above ngc and the stack conducts. The 2.1 nA is 0.8% of the reference branch and lies inside the bias block's supply current, which the check judges (within 3% at ff).
