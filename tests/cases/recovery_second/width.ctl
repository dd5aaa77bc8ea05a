* Q must still hold 0 when the measured pulse begins
meas tran held max v(q) from={quiet} to={edge_start}
meas tran observed find v(q) at={observe}
meas tran lowest min v(q) from={keep} to={stop}
meas tran highest max v(q) from={keep} to={stop}
echo result held=$&held observed=$&observed lowest=$&lowest highest=$&highest
