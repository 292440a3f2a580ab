set stage1.pair.w_um 96
stage1.pair.l_um = 3
