# Design entries read by the channel benches
set channel.load_ff 1250
set stage1.cap.n_in 71
set stage1.cap.n_f 5
set stage2.cap.n_in 82
set stage2.cap.n_f 4
set stage1.pr.series 3
set stage2.pr.series 5
set stage1.drop_min_v -0.03
set stage2.drop_min_v -0.03
set channel.startup_gain_pct 1
set reset.hold_ms 1
set reset.fall_us 1
