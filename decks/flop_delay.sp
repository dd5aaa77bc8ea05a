* {{cell}} clock-to-output delay at {{corner}}
{{preamble}}
* the tolerances of the constraint decks, since at ngspice's defaults the transitions at
* light loads came out up to 2.8 ps long
{{options}}
.param slew=10p sfast={{fast}} cload=1f
.param ta=2n tf=3n td2=3.5n tb=4.5n
.param rc={slew/0.6} rf={sfast/0.6}

vvdd vdd 0 {vdd}
vvss vss 0 0
{{idle}}
* a fast edge stores 0, edge A at ta captures 1, edge B at tb captures 0
v{{clock}} {{clock}} 0 pwl(0 0 {0.2n-rf/2} 0 {0.2n+rf/2} {vdd} {0.7n-rf/2} {vdd} {0.7n+rf/2} 0
+ {ta-rc/2} 0 {ta+rc/2} {vdd} {tf-rc/2} {vdd} {tf+rc/2} 0 {tb-rc/2} 0 {tb+rc/2} {vdd})
v{{data}} {{data}} 0 pwl(0 0 {1n-rf/2} 0 {1n+rf/2} {vdd} {td2-rf/2} {vdd} {td2+rf/2} 0)

{{dut}}
{{loads}}
.end
