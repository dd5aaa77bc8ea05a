* Q must still hold 0 when the clock edge begins
meas tran held max v(q) from={quiet} to={edge_start}
meas tran half when v(q)={half} rise=1 from={edge_start}
meas tran low when v(q)={low} rise=1 from={edge_start}
meas tran high when v(q)={high} rise=1 from={edge_start}
let delay = half - {edge}
let slew = high - low
echo result held=$&held delay=$&delay slew=$&slew
