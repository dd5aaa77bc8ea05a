* {{cell}} input capacitance at {{corner}}
{{preamble}}
.option noinit
.param ramp={{ramp}} up=1n down=3n
{{levels}}

vvdd vdd 0 {vdd}
vvss vss 0 0
* each input may rise at up and fall at down
{{sources}}

{{dut}}
{{loads}}
.end
