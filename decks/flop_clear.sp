* {{cell}} {{clear_pin}} to outputs at {{corner}}
{{preamble}}
* the tolerances of the constraint decks, since at ngspice's defaults the transitions at
* light loads came out up to 2.8 ps long
{{options}}
.param slew=10p sfast={{fast}} cload=1f
.param tr=3n ck=0 dl=1 off={{released}} on={{asserted}}
.param rc={slew/0.6} rf={sfast/0.6}

vvdd vdd 0 {vdd}
vvss vss 0 0
{{idle}}
* a fast clock edge at 0.2 ns stores {{stored}}, and the clock then falls at 0.7 ns or stays high
* (ck), the data moves to dl at 1 ns, and {{clear_pin}} asserts the clear at tr
v{{clock}} {{clock}} 0 pwl(0 0 {0.2n-rf/2} 0 {0.2n+rf/2} {vdd} {0.7n-rf/2} {vdd} {0.7n+rf/2} {ck*vdd})
v{{data}} {{data}} 0 pwl(0 {{stored_level}} {1n-rf/2} {{stored_level}} {1n+rf/2} {dl*vdd})
v{{clear}} {{clear}} 0 pwl(0 {off*vdd} {tr-rc/2} {off*vdd} {tr+rc/2} {on*vdd})

{{dut}}
{{loads}}
.end
