* Q must cross 50% by 1.1 reference delays after the rising clock edge and stay within a
* tenth of VDD of VDD from two reference output slews later to the end of the run
  let u_trise = u_ps + u_x * {{second_edge}}
  let u_tobs = u_trise + 1.1 * u_tref
  let u_tset = u_tobs + 2 * u_qslew
  let u_tstop = u_ps + u_reach + u_r / 2 + 1.1 * u_tref + 2 * u_qslew + 0.5e-9
