* place the measured clock edge at u_tc as early as offsets up to u_reach allow, with
* both ramps starting 0.2 ns or more after the operating point
  let u_rc = u_sc / 0.6
  let u_rd = u_sd / 0.6
  let u_tc = 0.2e-9 + u_rc / 2
  let u_far = abs(u_x)
  if u_far gt u_reach
    let u_reach = u_far + 0.25e-9
  end
  let u_tcd = 0.2e-9 + u_rd / 2 + u_reach
  let u_tc = u_tc + (u_tcd - u_tc) * (u_tcd gt u_tc)
  let u_t2 = u_tc + u_sign * u_x
