* inputs at width u_x and slew u_sw: a fast clock edge at u_ta (and u_tb) stores the old
* value, the data moves at u_td, and the measured pulse starts 2 ns after the data settled
  let u_r = u_sw / 0.6
  let u_rf = {{fast}} / 0.6
  let u_far = abs(u_x)
  if u_far gt u_reach
    let u_reach = u_far + 0.25e-9
  end
  let u_ta = 0.2e-9 + u_rf / 2
  let u_tb = u_ta + u_rf + 1e-9
  let u_td = u_tb + u_rf / 2 + 0.2e-9
  let u_ps = u_td + u_rf / 2 + 2e-9 + u_r / 2
{{shape}}
{{inputs}}
