* Q must hold 0 until the first measured edge begins
meas tran held max v(q) from={quiet} to={first_edge}
meas tran observed find v(q) at={observe}
meas tran lowest min v(q) from={keep} to={stop}
meas tran highest max v(q) from={keep} to={stop}
* the same window as a search that stops 0.3 ns after the keep time
meas tran lowest_short min v(q) from={keep} to={short_stop}
echo result held=$&held observed=$&observed lowest=$&lowest highest=$&highest lowest_short=$&lowest_short
