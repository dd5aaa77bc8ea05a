* {{cell}} clock pulse before the measured edges at {{corner}}
{{preamble}}
{{options}}
.param sclk=10p sdata=10p sfast={{fast}} cload={{constraint_load}}
.param ta=0.5n tb=1.5n td=2.5n tc=5n t2=4n a0=0 a1=0 a2=1
.param rc={sclk/0.6} rd={sdata/0.6} rf={sfast/0.6}

vvdd vdd 0 {vdd}
vvss vss 0 0
{{idle}}
* the pulse from ta to tb stores a0 while the data holds it, the data moves to a1 at td,
* and the measured clock edge at tc and data edge at t2 follow
v{{clock}} {{clock}} 0 pwl(0 0 {ta-rc/2} 0 {ta+rc/2} {vdd} {tb-rc/2} {vdd} {tb+rc/2} 0 {tc-rc/2} 0 {tc+rc/2} {vdd})
v{{data}} {{data}} 0 pwl(0 {a0*vdd} {td-rf/2} {a0*vdd} {td+rf/2} {a1*vdd} {t2-rd/2} {a1*vdd} {t2+rd/2} {a2*vdd})
.nodeset v(xdut.{{state_node}})={a0*vdd}

{{dut}}
{{loads}}
.save v({{observe}}) v(xdut.{{state_node}}) {{saved}}
.end
