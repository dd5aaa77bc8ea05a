* {{name}}: {{data_pin}} {{data_edge}} against {{clock_pin}}, captured {{captured}}
setplot const
let u_found = vector({{points}}) * 0
let u_okv = vector({{points}}) * 0
let u_sign = {{sign}}
let u_qexp = {{captured}}
let u_kobs = {{kobs}}
let u_obs_high = {{obs_high}}
let u_obs_low = {{obs_low}}
let u_set_high = {{set_high}}
let u_set_low = {{set_low}}
alterparam a0 = {{a0}}
alterparam a1 = {{a1}}
alterparam a2 = {{a2}}
let u_i = 0
while u_i lt {{rows}}
  let u_j = 0
  while u_j lt {{columns}}
    let u_k = u_i * {{columns}} + u_j
    let u_sd = u_dslews[u_i]
    let u_sc = u_cslews[u_j]
    let u_tref = u_trefs_{{reference_edge}}[u_j]
    let u_qslew = u_qslews_{{reference_edge}}[u_j]
    if (u_tref gt 0) * (u_qslew gt 0)
{{bisect}}
    else
      echo udlex constraint table={{name}} i=$&u_i j=$&u_j value=-1e30 low=-1e30 widen=0 transients=0 status=5
    end
    let u_j = u_j + 1
  end
  let u_i = u_i + 1
end
