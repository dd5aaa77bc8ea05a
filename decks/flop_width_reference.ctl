* reference clock-to-{{observe_pin}} delay of a long high pulse at every slew of u_wrslews
setplot const
alterparam stored = 0
let u_wtrefs = vector({{length}}) * 0 - 1e30
let u_wqslews = vector({{length}}) * 0 - 1e30
let u_col = 0
while u_col lt {{columns}}
  let u_sw = u_wrslews[u_col]
  let u_x = u_sw / 0.6 + 2e-9
  let u_reach = u_x + 0.25e-9
  let u_i = u_col
{{waveform}}
  let u_tstop = u_ps + u_x + u_r / 2 + 0.5e-9
  let u_from = u_ps - u_r / 2
  reset
  tran 1p $&u_tstop 0 {{step}}
  let u_cross = -1e30
  let u_t20 = -1e30
  let u_t80 = -1e30
  meas tran u_cross when v({{observe}})={{half}} rise=1 from=$&u_from
  meas tran u_t20 when v({{observe}})={{low}} rise=1 from=$&u_from
  meas tran u_t80 when v({{observe}})={{high}} rise=1 from=$&u_from
  let u_ok = (u_cross gt -1e29) * (u_t20 gt -1e29) * (u_t80 gt -1e29)
  let u_delay = (u_cross - u_ps) * u_ok - 1e30 * (1 - u_ok)
  let u_slew = abs(u_t80 - u_t20) * u_ok - 1e30 * (1 - u_ok)
  set u_delaytext = $&u_delay
  set u_slewtext = $&u_slew
  setplot const
  destroy all
  let u_total = u_total + 1
  let u_wtrefs[u_col] = $u_delaytext
  let u_wqslews[u_col] = $u_slewtext
  echo udlex width_reference related={{clock_pin}} pin={{observe_pin}} slew=$&u_sw delay=$u_delaytext transition=$u_slewtext
  let u_col = u_col + 1
end
