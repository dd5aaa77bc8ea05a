* {{cell}} setup and hold at {{corner}}
{{preamble}}
* tight step control, so that halving the maximum step moves a boundary by far less than
* the bisection tolerance
.option noinit reltol=1e-6 trtol=0.3
.param sclk=10p sdata=10p cload={{constraint_load}}
.param tc=3n t2=2n a0=0 a1=0 a2=1
.param rc={sclk/0.6} rd={sdata/0.6}

vvdd vdd 0 {vdd}
vvss vss 0 0
{{idle}}
* the stored value a0 is the operating point's, and the data holds a1 from the start
* until its one edge at t2, so the measured clock edge at tc is the first
v{{clock}} {{clock}} 0 pwl(0 0 {tc-rc/2} 0 {tc+rc/2} {vdd})
v{{data}} {{data}} 0 pwl(0 {a1*vdd} {t2-rd/2} {a1*vdd} {t2+rd/2} {a2*vdd})
.nodeset v(xdut.{{state_node}})={a0*vdd} v({{observe}})={a0*vdd}

{{dut}}
{{loads}}
.save v({{observe}})
.end
