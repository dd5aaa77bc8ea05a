* {{cell}} minimum pulse widths at {{corner}}, each run clocked in by a pulse of its own
{{preamble}}
* tight step control, as for setup and hold
.option noinit reltol=1e-6 trtol=0.3
.param cload={{constraint_load}} stored=0

vvdd vdd 0 {vdd}
vvss vss 0 0
* every input follows a PWL whose times and levels the control script sets before each run;
* a time is given as whole picoseconds plus the rest, because alterparam takes six digits
{{width_sources}}
.nodeset v(xdut.{{state_node}})={stored*vdd}

{{dut}}
{{loads}}
.save v({{observe}}) v(xdut.{{state_node}})
.end
