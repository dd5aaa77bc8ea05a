* {{name}}: {{data_pin}} {{data_edge}} against {{clock_pin}}, {{captured}} captured
setplot const
let u_sign = {{sign}}
let u_hold = {{hold}}
let u_keep = {{keep}}
let u_given = 0
let u_given_centre = 0
let u_qexp = {{captured}}
let u_kobs = {{kobs}}
let u_obs_high = {{obs_high}}
let u_obs_low = {{obs_low}}
let u_set_high = {{set_high}}
let u_set_low = {{set_low}}
let u_start_level = {{start_level}}
let u_start_band = {{start_band}}
let u_loaded = -1
let u_loadedlead = -1
let u_lastfail = 0
let u_a1 = {{a1}}
let u_a2 = {{a2}}
alterparam a0 = {{a0}}
alterparam a1 = {{a1}}
alterparam a2 = {{a2}}
