* {{cell}} setup and hold at {{corner}}
{{preamble}}
* tight step control, so that halving the maximum step moves a boundary by far less than
* the bisection tolerance
.option noinit reltol=1e-6 trtol=0.3
.param sclk=10p sdata=10p cload={{constraint_load}}
.param tc=3n t1=1n t2=2n a0=0 a1=0 a2=1
* the edges that only store a state are 100 ps, because sharper ones cost time steps and
* change nothing that is measured
.param rc={sclk/0.6} rd={sdata/0.6} rf={100p/0.6}

vvdd vdd 0 {vdd}
vvss vss 0 0
{{idle}}
* one edge to store a0, then the measured edge at tc
v{{clock}} {{clock}} 0 pwl(0 0 {0.3n-rf/2} 0 {0.3n+rf/2} {vdd} {0.8n-rf/2} {vdd} {0.8n+rf/2} 0
+ {tc-rc/2} 0 {tc+rc/2} {vdd})
* the data moves once at t1 with a 100 ps edge, then at t2 with its own slew
v{{data}} {{data}} 0 pwl(0 {a0*vdd} {t1-rf/2} {a0*vdd} {t1+rf/2} {a1*vdd}
+ {t2-rd/2} {a1*vdd} {t2+rd/2} {a2*vdd})

{{dut}}
{{loads}}
.save v({{observe}})
.end
