# shasize

shasize is a Tcl tool, run with tclsh, that sizes analog blocks on IHP SG13G2 from gm/ID tables. It builds the tables from ngspice sweeps, sizes a block from design equations against a spec file, writes the netlists, runs ngspice and reads the results back. It is proven on the recording channel of a four-electrode neural implant (two capacitive-feedback stages, 46 dB, 1.2 V harvested supply) and next to it on the StrongARM comparator of a 10-bit, 20 kS/s SAR converter.

## Commands

| command | what it does |
|---|---|
| `make` | the main job: gm/ID tables at five corners, sizing of the bias block and both stages, netlists and benches, the noise report, and the layouts of stage 1 and the bias block (build/gds/stage1.gds and bias.gds) |
| `make test` | the unit tests, the stage-1 operating-point run at tt, ss, ff and the fast-hot and slow-cold crossings, the prediction check (`make check`, below) at tt, ss and ff, and `signoff run signoff/channel.toml` (stage 1 and the bias block extracted, the channel on its schematic), with the minutes of each group |

`bash .ci/run` installs what the project needs on a fresh machine and runs both.

## Tools

The project needs tclsh 8.6 with tcllib, ngspice 45 with the kit's OSDI models, KLayout with the SG13_dev PCells, Magic and Netgen, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. Every ngspice run sets `PDK=ihp-sg13g2` and has a copy of the kit's `.spiceinit` beside its deck. Decks that hold stage 1 also set `gmin=1e-15`, because its input nodes are held by pseudo-resistors of about a nanosiemens (doc/stage1_input_nodes.md), and `rshunt=1e15`, 1 fS from every node to ground, because the inner node of a stacked pseudo-resistor device floats while the solver's first steps hold its gates off. The channel benches also allow 5000 iterations for the operating point (`itl1`), because at ss the gmin steps need more than the default to lift the stage-2 input nodes. Every deck that finds an operating point turns off ngspice's transient fallback with `optran 0 1 1 0 1m 0`, so that a run without a true operating point fails. That line also starts from the plain Newton solve, which an `.option noopiter` would skip; with the fallback off, skipping it failed more of the channel's mismatch samples.

Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. Items not met yet are listed in signoff/pending, each with its reason, and CI prints that list.

## shasize

    shasize tables ?-corners tt,ss,ff,sf,fs? ?-out build/tables? ?-jobs N?
    shasize size spec/channel.spec ?-tables build/tables?
    shasize cells design/channel.tcl ?-out cells?
    shasize op ?-design design/channel.tcl? ?-corners tt,ss,ff?
    shasize noise ?-design design/channel.tcl? ?-bench benches/noise.sp? ?-report reports/noise.md?
    shasize check ?-design design/channel.tcl? ?-cells cells? ?-corners tt,ss,ff? ?-out build/check? ?-report reports/predictions.md? ?-jobs N?
    shasize datasheet ?-values build/signoff/channel/spec/values.csv? ?-out doc/channel.md?

`tables` writes one gm/ID table per device (lv NMOS and PMOS, thick-oxide NMOS) and corner from one ngspice run per corner, and from a second run per corner the stack table (stacks.tsv: the current per um and the drain-side gm/ID of 1/10 um devices alone and in stacks of up to 12 with one gate, against the tables' 5 um finger, at five VGS and three temperatures) and the thermal table (thermal.tsv: the drain noise at zero VDS over 4kT gds, 1.85 for the lv PMOS, whose model carries a thermal noise coefficient). `size` reads the spec file as data and takes about three minutes. It sizes the bias block, stage 1 and stage 2 and writes design/channel.tcl (sizes, bias currents and predicted figures), the netlists cells/bias.spice, stage1.spice, stage2.spice and channel.spice, the stage-1 benches benches/stage1.sp and startup1.sp, the channel benches (ac, noise, op, psrr, cmrr, thd, tone, dc, cmfb, startup, prloop and rstloop in benches/), and reports/stage1_sizing.md and stage2_sizing.md (the pseudo-resistor trade, the low-edge budget of the two stages and the pair lengths tried). The pseudo-resistor is a gate-biased element biased from a replica loop in the bias block (vpr). Its spec entries are the pr.* group (element_w_min, sink_vds_ut, vpr_min, supply_budget, replica_share, thd_margin_db) and, for each stage, drop_max, drop_min, node_tau_max and ig_ratio_min, and a spec without one of them fails with the entry's name. Each OTA input has a reset switch to its own output, closed while the channel input rst is high after power-up. The reset.* entries size the switch and give the timing of rst, which the start-up benches drive from a source. `op` runs stage 1 with its bias block at each corner and prints the OTA's input-to-output drop, the pair current, the tail VSD and the VDS margins of the NMOS loads and cascodes. It fails when the tail VSD falls below stage1.tail_vsd_min, the drop leaves the band from stage1.drop_min to stage1.drop_max, or a load or cascode falls below VDSAT. `noise` runs the noise bench at tt and writes reports/noise.md, the predicted input-referred noise by term beside the bench's figure and the prediction with the stage-1 pair at half its width. `check` (also `make check`) holds every figure that `size` predicts for the bias block and both stages against ngspice at each corner: the gm of every device group and the current of every branch that shasize sets, with each block's supply current, from .op; each stage's unity-gain frequency open loop into its real load from .ac with the loop broken at DC by a large inductor; each stage's closed-loop gain and band edges from .ac; and each stage's input-referred noise over 200 Hz to 10 kHz, total and by group, from .noise with every device's contribution. It writes reports/predictions.md, prints every figure more than 10% off and how many lie within 10%, and exits 1 when a figure lies more than 20% from its prediction or could not be simulated or read. `datasheet` writes doc/channel.md and its plots from the figures of the last `signoff run` and one ngspice run at tt. It needs gnuplot, and runs outside CI after a sign-off run.

## Repository

| path | contents |
|---|---|
| bin/shasize, lib/shasize | the tool |
| spec | spec files |
| design, cells | design files and netlists written by shasize, committed with their generator named in the first line |
| layout | KLayout generators (stage.py, bias.py) |
| signoff | sign-off configuration, locked limits and the pending list |
| tests | unit tests, cases, fixtures and fault patches |
| doc, reports | the design review table, datasheets and short reports |
