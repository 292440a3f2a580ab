# Stage 2

Stage 2 is sized by the same generator as stage 1 (`shasize::stage::size` with its own spec entries, `stage2.*` in spec/channel.spec). It has the same circuit: a PMOS pair with its tail from the bias block's mirror unit, NMOS loads under cascodes, a transistor-level CMFB loop and pseudo-resistors across the feedback capacitors. It takes its input from stage 1's outputs through Cin and drives the converter's sampling capacitor of 1 pF on each output. The sizes and predicted figures are in design/channel.tcl and the study behind them in reports/stage2_sizing.md.

| | stage 2 | why |
|---|---|---|
| tail current | 0.544 uA (two mirror units) | the least current whose noise, referred through stage 1's gain, fits the 3 uVrms left for the rest of the channel |
| pair | 5.6/1 um a side | the shortest pair length tried, because a smaller pair leaks less gate current into the pseudo-resistor |
| Cin, Cf | 82 and 5 units of 60 fF | Cf sets the low edge for a given pseudo-resistor, and the unit is kept small for the channel's area |
| pseudo-resistor | two 0.15/10 um devices stacked each way | see below |
| loads | 4/10 um at a gm/ID of 20 | weak inversion, so that the loads and the cascodes both stay in saturation at the larger output swing |
| cascodes | 8/1 um, one sixth of two replica copies | a denser cascode sits higher in VGS under the shared vbn and lowers the load drain x1 |

## Pseudo-resistor

Stage 2's feedback capacitor is about a seventh of stage 1's, so for the same low edge its pseudo-resistor must be seven times larger. The single diode forms of stage 1 cannot do that at the fast-hot crossing (ff, 70 C). There the narrowest, longest device (0.15/10 um) conducts mostly by its own leakage near zero volts, and gives 132 Hz against stage 2's share of 105.9 Hz less 10% (reports/stage2_sizing.md, pseudo-resistor study at the chosen pair). Two such elements in series would halve the leakage but double the drop at slow-cold, where the tail then starves. A stack is the middle way. Two devices in series with both gates on the far node behave like one device twice as long, which halves the leakage at fast-hot (79 Hz predicted), while the predicted drop at slow-cold rises by only about 18 mV (203 mV, tail VSD 113 mV). The dc bench gives 199 mV and 135 mV at that crossing (doc/design_review.rst, crossing runs). Both directions of an element share the middle node, so that node is held by the forward current. With a separate middle node for each direction, the node between the two reverse devices floats on femtoamperes. In runs outside CI (ngspice directly, transient fallback off, plain Newton first) stage 2 with its bias block then had no operating point at ss, 0 C and 1.08 V, and with the shared node it had one.

The slow-cold drop is above the 200 mV that stage 1 keeps to. The spec allows stage 2 up to 250 mV (stage2.drop_max), because the check that binds is the tail VSD, which holds at least 0.1 V.

## Output swing

A 1 mV input gives 200 mV peak across the channel's outputs, so each output of stage 2 swings 100 mV (stage2.swing_v). With the loads at a gm/ID of 10 as in stage 1, and the cascodes copied whole from the bias block's replica, the cascode would leave saturation at ff. The loads are therefore in weak inversion, and the cascode is made narrower until the least of the load and cascode margins over every corner and crossing is largest. The sizing fails if either margin is below zero at the low end of the swing.

## Known limits

The channel's operating point is hard for ngspice to find. Both stages' input nodes are held by picoamperes, and stage 2's by about one. With ngspice's transient fallback turned off, as every bench runs, 3 of 40 mismatch samples at tt find no operating point (seeds 7, 11 and 19 before the sizing of the prediction check, seeds 25, 26 and 35 since, when the start-up bench's final state at ss, 0 C, 1.08 V stopped converging as well). Which ones fail moves with every solver setting tried (doc/design_review.rst, Q1), so the benches keep the setting that fails the fewest runs that sign-off makes. The gain sits 0.3 to 0.7 dB above its prediction and touches 47 dB at the slow-cold crossing (Q3), and the 1 mV distortion misses its stretch limit, because the stage-2 pseudo-resistors carry the full output swing (Q2). signoff/pending lists each with its figures.
