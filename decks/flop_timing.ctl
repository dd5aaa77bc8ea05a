* place the measured clock edge u_lead after the start of the measured stretch, as early as
* offsets up to u_reach allow, with both ramps starting 0.2 ns or more after that start
  let u_rc = u_sc / 0.6
  let u_rd = u_sd / 0.6
  let u_far = abs(u_x)
  if u_far gt u_reach
    let u_reach = u_far + 0.25e-9
  end
  let u_lead = 0.2e-9 + u_rc / 2
  let u_leadd = 0.2e-9 + u_rd / 2 + u_reach
  let u_lead = u_lead + (u_leadd - u_lead) * (u_leadd gt u_lead)
* the pulse that stored the old value falls {{gap}} s before the measured clock edge, 50% to
* 50%, and the data moves to its level 0.2 ns after the fall; a pulse start draws the pulse,
* a seeded start begins at the state it left u_lead before the measured clock edge
  let u_ta = 0.2e-9 + u_rc / 2
  let u_tb = u_ta + u_rc + 1e-9
  let u_td = u_tb + u_rc / 2 + 0.2e-9
  let u_t0 = (u_tb + {{gap}} - u_lead) * u_pulse
  let u_tc = u_t0 + u_lead
  let u_t2 = u_tc + u_sign * u_x
  let u_tfirst = u_tc - u_rc / 2
  let u_tdata = u_t2 - u_rd / 2
  let u_tfirst = u_tfirst + (u_tdata - u_tfirst) * (u_tdata lt u_tfirst)
