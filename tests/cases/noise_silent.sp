noise bench that prints no noise figure
.option gmin=1e-15 itl1=5000
vsupply vdd 0 {vdd}
xdut inp inn outp outn 0 vdd 0 channel
vin inp 0 dc 0
vref inn 0 dc 0
.control
set num_threads=1
op
echo other_figure = 1
.endc
.end
