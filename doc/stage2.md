# Stage 2

Stage 2 is sized by the same generator as stage 1 (`shasize::stage::size` with its own spec entries, `stage2.*` in spec/channel.spec). It has the same circuit: a PMOS pair with its tail from the bias block's mirror unit, NMOS loads under cascodes, a transistor-level CMFB loop and gate-biased pseudo-resistors across the feedback capacitors. It takes its input from stage 1's outputs through Cin and drives the converter's sampling capacitor of 1 pF on each output. The sizes and predicted figures are in design/channel.tcl and the study behind them in reports/stage2_sizing.md.

| | stage 2 | why |
|---|---|---|
| tail current | 0.526 uA (two mirror units) | the least current whose noise, referred through stage 1's gain, fits the 3 uVrms left for the rest of the channel |
| pair | 16.2/3 um a side, four fingers | the least noise at that current over the lengths tried |
| Cin, Cf | 73 and 5 units of 6.25 um square | Cf sets the low edge for a given pseudo-resistor, and the unit is kept small for the channel's area |
| pseudo-resistor | five elements in series a side, each device a stack of two 1.55/10 um | see below |
| loads | 4/10 um at a gm/ID of 20 | weak inversion, so that the loads and the cascodes both stay in saturation at the larger output swing |
| cascodes | 48/1 um in six fingers | a denser cascode sits higher in VGS under the shared vbn and lowers the load drain |

## Pseudo-resistor

Stage 2's element is the gate-biased element of stage 1 (doc/stage1_input_nodes.md) with its own numbers. Its Cf is about a seventh of stage 1's, so for a lower low edge its element must carry far less current. The element's devices run at the same current density as stage 1's, set by the same replica, so a smaller I0 means a narrower device, and below pr.element_w_min (1 um) a stack of devices with one gate and one body. The output swings 100 mV, and the element's current rises steeply with its drop, so the swing is divided over several elements to hold the distortion. shasize takes the element count from the THD estimate at slow-cold (ss, 0 C, 1.08 V), where UT is least.

| figure | predicted | measured on the schematic |
|---|---|---|
| I0 at tt | 32.6 pA | |
| stage-2 low edge at tt, ss, ff | 65.0, 48.6, 90.1 Hz | 63.8, 48.6, 92.6 Hz (`make check`) |
| drop at tt, ss, ff | | 26.9 to 27.3, 14.7 to 14.9, 41.2 to 41.7 mV (dc bench, sign-off run) |
| channel THD at 1 mV, 1 kHz | | -69.5 dB worst of tt, ss and ff, -72.2 dB at slow-cold (thd bench, sign-off run) |

The trade takes each corner's I0 from the element's own width and stack shares at that corner and lifts it with the middle node, which sits half the drop above the output common mode, so the stage-2 edge it judges (88 Hz at ff for the chosen element) lies within 2.4% of the final figure with the middle nodes in the ladder (90.1 Hz), under the 95.3 Hz the stage is sized to. The channel's own edge lies between 100.0 Hz (ss) and 173.5 Hz (ff) at the sign-off corners.

## Output swing

A 1 mV input gives 200 mV peak across the channel's outputs, so each output of stage 2 swings 100 mV (stage2.swing_v). With the loads at a gm/ID of 10 as in stage 1, and the cascodes copied whole from the bias block's replica, the cascode would leave saturation at ff. The loads are therefore in weak inversion, and the cascode is made narrower until the least of the load and cascode margins over every corner and crossing is largest. The sizing fails if either margin is below zero at the low end of the swing.

## Operating point over mismatch

Every bench turns ngspice's transient fallback off, so a sample without a true operating point gives no figure. With this sizing and gmin alone, the nominal ac run at tt found no operating point, while the runs at ss and ff and all 40 samples at tt did. Copies of that ac deck run with ngspice outside CI, with the stage-2 device at 1.5, 1.6, 1.65, 1.7 and 1.75 um, converged, and no gmin from 1e-16 to 1e-12 S, iteration limit or gmin and source step count made 1.55 um converge. The inner node between the two stacked devices of each element floats while the solver's first steps hold the element's gates off, so every deck now puts 1 fS from every node to ground (`rshunt=1e15`), which is 0.5 fA at 0.5 V against gate currents of picoamperes, and the nominal run converges with its figures in line with the neighbouring widths (127.9 Hz channel edge at tt against 126.8 Hz at 1.5 um). In the sign-off run on the committed design, the three corners and all 40 samples at tt find their operating points. Outside CI, `signoff sim signoff/channel.toml op --schematic --samples 240` ran the op bench on 240 samples at tt, each sample's seed its own number. Samples 41 to 240 use seeds that CI does not, and none of those 200 lacks an operating point (all 240 give a supply figure, 4.92 to 5.43 uA). The diode pseudo-resistor it replaced left 15 of 200 samples without one.
