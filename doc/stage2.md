# Stage 2

Stage 2 is sized by the same generator as stage 1 (`shasize::stage::size` with its own spec entries, `stage2.*` in spec/channel.spec). It has the same circuit: a PMOS pair with its tail from the bias block's mirror unit, NMOS loads under cascodes, a transistor-level CMFB loop and gate-biased pseudo-resistors across the feedback capacitors. It takes its input from stage 1's outputs through Cin and drives the converter's sampling capacitor of 1 pF on each output. The sizes and predicted figures are in design/channel.tcl and the study behind them in reports/stage2_sizing.md.

| | stage 2 | why |
|---|---|---|
| tail current | 0.526 uA (two mirror units) | the least current whose noise, referred through stage 1's gain, fits the 3 uVrms left for the rest of the channel |
| pair | 16.2/3 um a side, four fingers | the least noise at that current over the lengths tried |
| Cin, Cf | 72 and 5 units of 6.25 um square | Cf sets the low edge for a given pseudo-resistor, and the unit is kept small for the channel's area |
| pseudo-resistor | five elements in series a side, each device a stack of two 1.7/10 um | see below |
| loads | 4/10 um at a gm/ID of 20 | weak inversion, so that the loads and the cascodes both stay in saturation at the larger output swing |
| cascodes | 48/1 um in six fingers | a denser cascode sits higher in VGS under the shared vbn and lowers the load drain |

## Pseudo-resistor

Stage 2's element is the gate-biased element of stage 1 (doc/stage1_input_nodes.md) with its own numbers. Its Cf is about a seventh of stage 1's, so for a lower low edge its element must carry far less current. The element's devices run at the same current density as stage 1's, set by the same replica, so a smaller I0 means a narrower device, and below pr.element_w_min (1 um) a stack of devices with one gate and one body. The output swings 100 mV, and the element's current rises steeply with its drop, so the swing is divided over several elements to hold the distortion. shasize takes the element count from the THD estimate at slow-cold (ss, 0 C, 1.08 V), where UT is least.

| figure | predicted | measured on the schematic |
|---|---|---|
| I0 at tt | 38.6 pA | |
| stage-2 low edge at tt, ss, ff | 77.3, 58.4, 106.1 Hz | 69.1, 52.9, 98.9 Hz (`make check`) |
| drop at tt, ss, ff | | 23.7 to 23.8, 13.2 to 13.5, 36.4 to 36.7 mV (dc bench) |
| channel THD at 1 mV, 1 kHz | | -68.2 dB worst of tt, ss and ff, -72.7 dB at slow-cold |

The predicted stage-2 edge at ff (106.1 Hz) lies above the 95.3 Hz it was sized to and 0.2 Hz above its share, because the trade judges each candidate with the plain chain and only the chosen one with the middle nodes in the ladder, which raises its edge by about a third. The channel's own edge stays inside the 100 to 200 Hz aim at every corner (103.0 to 177.6 Hz) and the fast-hot crossing (179.8 and 182.1 Hz) against the 300 Hz row, and the miss stands in signoff/pending (shasize:stage2-edge-share).

## Output swing

A 1 mV input gives 200 mV peak across the channel's outputs, so each output of stage 2 swings 100 mV (stage2.swing_v). With the loads at a gm/ID of 10 as in stage 1, and the cascodes copied whole from the bias block's replica, the cascode would leave saturation at ff. The loads are therefore in weak inversion, and the cascode is made narrower until the least of the load and cascode margins over every corner and crossing is largest. The sizing fails if either margin is below zero at the low end of the swing.

## Operating point over mismatch

Every bench turns ngspice's transient fallback off, so a sample without a true operating point gives no figure. On the committed design all 40 samples at tt of the sign-off run find their operating points. Outside CI, `signoff sim signoff/channel.toml op --schematic --samples 240` ran the op bench on 240 samples at tt, each sample's seed its own number. Samples 41 to 240 use seeds that CI does not, and none of those 200 lacks an operating point (all 240 give a supply figure, 4.94 to 5.42 uA). The diode pseudo-resistor it replaced left 15 of 200 samples without one.
