* {{cell}} setup and hold at {{corner}}, from a clocked-in state
{{preamble}}
* step control from the tolerance study, under which halving the maximum step changes no
* outcome of the searches
{{options}}
.param sclk=10p sdata=10p cload={{constraint_load}}
.param tc=3n t2=2n a0=0 a1=0 a2=1 ta=0 tb=0 td=0
.param rc={sclk/0.6} rd={sdata/0.6}

vvdd vdd 0 {vdd}
vvss vss 0 0
{{idle}}
* every node of the cell starts where a clock pulse left it, with a0 stored and the data at
* a1, so the measured clock edge at tc is the first and the data moves only at t2
v{{clock}} {{clock}} 0 pwl(0 0 {tc-rc/2} 0 {tc+rc/2} {vdd})
v{{data}} {{data}} 0 pwl(0 {a1*vdd} {t2-rd/2} {a1*vdd} {t2+rd/2} {a2*vdd})
{{seed_params}}
{{seed_ic}}

{{dut}}
{{loads}}
.save v({{observe}}) v(xdut.{{state_node}})
.end
