* probe the width u_x
{{waveform}}
{{window}}
  let u_tcheck = u_td + u_rf / 2 + 0.5e-9
  let u_tfirst = u_ps - u_r / 2
  reset
  tran 1p $&u_tstop 0 $&u_tmax
  meas tran u_smin min v(xdut.{{state_node}}) from=$&u_tcheck to=$&u_tfirst
  meas tran u_smax max v(xdut.{{state_node}}) from=$&u_tcheck to=$&u_tfirst
  meas tran u_vobs find v({{observe}}) at=$&u_tobs
  meas tran u_vmin min v({{observe}}) from=$&u_tset to=$&u_tstop
  meas tran u_vmax max v({{observe}}) from=$&u_tset to=$&u_tstop
  let u_okobs = {{expected}} * (u_vobs ge {{half}}) + (1 - {{expected}}) * (u_vobs le {{half}})
  let u_okset = {{expected}} * (u_vmin ge {{high}}) + (1 - {{expected}}) * (u_vmax le {{low}})
  let u_result = u_okobs * u_okset
* the stored value must be on the storage node until the measured pulse begins
  let u_held = (abs(u_smin - {{stored_level}}) lt {{band}}) * (abs(u_smax - {{stored_level}}) lt {{band}})
  set u_passtext = $&u_result
  set u_heldtext = $&u_held
  set u_obstext = $&u_vobs
  set u_mintext = $&u_vmin
  set u_maxtext = $&u_vmax
  setplot const
  destroy all
  let u_pass = $u_passtext
  let u_stateok = $u_heldtext
  let u_wobs = $u_obstext
  let u_wmin = $u_mintext
  let u_wmax = $u_maxtext
