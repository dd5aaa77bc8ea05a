* sg13g2_dfrbp_1 reset to Q and Q_N at one slew, load and side state

.lib {models} mos_tt
.include cell.sp
.temp 25

* supplies
Vvdd vdd 0 1.2
Vvss vss 0 0

* stimulus
Vclk clk 0 pwl({clock})
Vd d 0 pwl({data})
Vrst reset_b 0 pwl({pin})

* cell and loads
X1 q qn clk d reset_b vdd vss sg13g2_dfrbp_1
Cq q 0 {load}
Cqn qn 0 {load}

.option reltol=1e-6 trtol=0.3

.control
set num_threads=1
set wr_singlescale
tran 0.1p {stop} 0 2p
wrdata wave.txt v(reset_b) v(q) v(qn)
quit
.endc

.end
