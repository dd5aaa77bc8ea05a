    let u_cross = -1e30
    let u_t20 = -1e30
    let u_t80 = -1e30
    meas tran u_cross when v({{node}})={{half}} {{direction}}=1 from=$&u_from{{edge}}
    meas tran u_t20 when v({{node}})={{low}} {{direction}}=1 from=$&u_from{{edge}}
    meas tran u_t80 when v({{node}})={{high}} {{direction}}=1 from=$&u_from{{edge}}
    let u_ok = (u_cross gt -1e29) * (u_t20 gt -1e29) * (u_t80 gt -1e29)
    let u_delay = (u_cross - u_t{{edge}}) * u_ok - 1e30 * (1 - u_ok)
    let u_slew = abs(u_t80 - u_t20) * u_ok - 1e30 * (1 - u_ok)
    echo udlex delay pin={{pin}} related={{clock_pin}} edge={{output_edge}} slew=$u_slewtext load=$u_loadtext delay=$&u_delay transition=$&u_slew
