* {cell} clock to outputs at one slew and load

.lib {models} mos_tt
.include cell.sp
.temp 25

* supplies and released reset
Vvdd vdd 0 1.2
Vvss vss 0 0
Vrst reset_b 0 1.2

* stimulus
Vclk clk 0 pwl({clock})
Vd d 0 pwl({data})

* cell and loads
{instance}
{loads}

.option reltol=1e-6 trtol=0.3

.control
set num_threads=1
set wr_singlescale
tran 0.1p {stop} 0 2p
wrdata wave.txt v(clk) {outputs}
quit
.endc

.end
