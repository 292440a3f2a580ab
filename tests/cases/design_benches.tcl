# Design entries read by the channel's dc, cmfb and start-up benches
set channel.load_ff 1250
set stage1.cap.n_in 71
set stage1.cap.n_f 5
set stage2.cap.n_in 82
set stage2.cap.n_f 4
