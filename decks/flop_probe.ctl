* probe the capture at offset u_x
{{timing}}
  let u_tobs = u_tc + u_kobs * u_tref
  let u_tset = u_tobs + 2 * u_qslew
* a hold search watches the output until the data edge has ended, a setup search only
* until it has settled, because its data moves on towards the value already captured
  let u_tend = (u_t2 + u_rd / 2) * u_hold + u_tset * (1 - u_hold)
  let u_tstop = u_tset + (u_tend - u_tset) * (u_tend gt u_tset) + 0.3e-9
* read the deck again only for another stored state or clock edge time, because a .ic seed
* changes only at a reset; the data edge alone moves by alter
  if (u_loaded ne {{state}}) + (u_loadedlead ne u_lead) + {{every_probe}}
{{load_seed}}
    alterparam sclk = $&u_sc
    alterparam sdata = $&u_sd
    alterparam ta = $&u_ta
    alterparam tb = $&u_tb
    alterparam td = $&u_td
    alterparam tc = $&u_tc
    alterparam t2 = $&u_t2
    reset
    let u_loaded = {{state}}
    let u_loadedlead = u_lead
  end
{{move_data}}
  tran 1p $&u_tstop 0 $&u_tmax
  meas tran u_smin min v(xdut.{{state_node}}) from=$&u_t0 to=$&u_tfirst
  meas tran u_smax max v(xdut.{{state_node}}) from=$&u_t0 to=$&u_tfirst
  meas tran u_vobs find v({{observe}}) at=$&u_tobs
  meas tran u_vmin min v({{observe}}) from=$&u_tset to=$&u_tstop
  meas tran u_vmax max v({{observe}}) from=$&u_tset to=$&u_tstop
  meas tran u_wmin min v({{observe}}) from=$&u_t0 to=$&u_tstop
  meas tran u_wmax max v({{observe}}) from=$&u_t0 to=$&u_tstop
  let u_okobs = u_qexp * (u_vobs ge u_obs_high) + (1 - u_qexp) * (u_vobs le u_obs_low)
  let u_okset = u_qexp * (u_vmin ge u_set_high) + (1 - u_qexp) * (u_vmax le u_set_low)
* a run that must keep the output at its level fails on any excursion past 10% of VDD
  let u_okall = u_qexp * (u_wmin ge u_set_high) + (1 - u_qexp) * (u_wmax le u_set_low)
  let u_result = u_okobs * u_okset * (1 - u_keep) + u_okall * u_keep
* the stored value must be on the storage node until the first measured edge begins
  let u_held = (abs(u_smin - u_start_level) lt u_start_band) * (abs(u_smax - u_start_level) lt u_start_band)
  set u_passtext = $&u_result
  set u_heldtext = $&u_held
  setplot const
  destroy all
  let u_pass = $u_passtext
  let u_stateok = $u_heldtext
