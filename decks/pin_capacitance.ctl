* charge into {{pin}} over one swing, others at {{state}}
{{alter}}
reset
tran 1p 4e-9 0 {{step}}
let u_qrise = -1e30
let u_qfall = -1e30
meas tran u_qrise integ i(v{{node}}) from={{rise_from}} to={{rise_to}}
meas tran u_qfall integ i(v{{node}}) from={{fall_from}} to={{fall_to}}
let u_ok = (u_qrise gt -1e29) * (u_qfall gt -1e29)
let u_crise = abs(u_qrise) / {{vdd}} * u_ok - 1e30 * (1 - u_ok)
let u_cfall = abs(u_qfall) / {{vdd}} * u_ok - 1e30 * (1 - u_ok)
echo udlex capacitance pin={{pin}} state={{state}} rise=$&u_crise fall=$&u_cfall
setplot const
destroy all
let u_total = u_total + 1
