* Q must stay at ground for the whole run
meas tran lowest min v(q) from=0 to={stop}
meas tran highest max v(q) from=0 to={stop}
echo result lowest=$&lowest highest=$&highest
