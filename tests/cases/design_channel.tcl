# Channel entries of a design file, with a load that no default would give
set channel.load_ff 1234.5
set channel.supply_ua 5.853
set stage1.drop_min_v -0.03
set stage2.drop_min_v -0.03
set stage1.pr.series 3
set stage2.pr.series 5
set channel.startup_gain_pct 1
set reset.hold_ms 1
set reset.fall_us 1
