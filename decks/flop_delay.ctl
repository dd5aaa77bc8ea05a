* clock-to-output tables over input slew and load
setplot const
foreach u_slewtext {{slews}}
  foreach u_loadtext {{loads}}
    let u_rc = $u_slewtext / 0.6
    let u_settle = 1e-9 + 25e-9 / 1e-12 * $u_loadtext
* the fast edge at 0.2 ns must have settled both outputs before edge A, or a heavily
* loaded output starts short of its rail and switches early
    let u_ta = 1e-9 + u_settle + u_rc / 2
    let u_tf = u_ta + u_rc + u_settle / 2
    let u_td2 = u_tf + u_rc / 2 + 0.2e-9
    let u_tb1 = u_td2 + 1e-9 + u_rc / 2
    let u_tb2 = u_ta + u_rc + u_settle
    let u_tb = u_tb1 + (u_tb2 - u_tb1) * (u_tb2 gt u_tb1)
    let u_tstop = u_tb + u_rc / 2 + u_settle
    let u_froma = u_ta - u_rc / 2
    let u_fromb = u_tb - u_rc / 2
    alterparam slew = $u_slewtext
    alterparam cload = $u_loadtext
    alterparam ta = $&u_ta
    alterparam tf = $&u_tf
    alterparam td2 = $&u_td2
    alterparam tb = $&u_tb
    reset
    tran 1p $&u_tstop 0 {{step}}
{{measures}}
    setplot const
    destroy all
    let u_total = u_total + 1
  end
end
