* {{cell}} input capacitance at {{corner}}
.lib {{models}} {{section}}
.include {{netlist}}
.temp {{temp}}
* tight step control, so that halving the maximum step moves a boundary by far less than the bisection tolerance
.option noinit reltol=1e-5 trtol=1
.param vdd={{vdd}}
.param ramp={{ramp}} up=1n down=3n
{{levels}}

vvdd vdd 0 {vdd}
vvss vss 0 0
* each input may rise at up and fall at down
{{sources}}

{{dut}}
{{loads}}
.end
