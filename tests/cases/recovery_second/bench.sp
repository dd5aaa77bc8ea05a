* sg13g2_dfrbp_1 testbench for the second simulation

.lib {models} mos_tt
.include cell.sp
.temp 25
.option reltol=1e-6 trtol=0.3

* supplies
Vvdd vdd 0 {vdd}
Vvss vss 0 0

* stimulus
Vclk clk 0 pwl({clock})
Vd d 0 pwl({data})
Vrst rst 0 pwl({reset})

* cell and load
X1 q qn clk d rst vdd vss sg13g2_dfrbp_1
Cq q 0 1f
Cqn qn 0 1f

.control
set num_threads=1
tran {step} {stop} 0 {step}
{measures}
quit
.endc

.end
