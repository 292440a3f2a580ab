# Stand-in for the bias block's keys, used until shasize::bias::size delivers them
set bias.pmirror.w_um 8
set bias.pmirror.l_um 4
set bias.pmirror.ng 2
set bias.pmirror.i_ua 0.25
set bias.vcm_v 0.4
