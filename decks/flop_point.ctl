* every point reads its deck afresh and tries its settings from the first
let u_loaded = -1
let u_loadedlead = -1
let u_lastfail = 0
let u_r = u_refcol[u_j]
let u_tref = u_trefs_{{reference_edge}}[u_r]
let u_qslew = u_qslews_{{reference_edge}}[u_r]
if {{guard}}
{{bisect}}
else
  echo udlex constraint table={{name}} i=$&u_i j=$&u_j value=-1e30 low=-1e30 widen=0 transients=0 reach=0 status=5
end
