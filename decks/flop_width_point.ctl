* {{name}}: a {{level}} pulse on {{pin}} with {{stored}} stored, at slew u_sw
* every point tries its side states from the first
let u_lastfail = 0
alterparam stored = {{stored}}
{{reference}}
if u_refok
  let u_decided = 0
{{bisect}}
* a decided point has no search result
  if u_decided eq 0
    echo udlex width table={{name}} i=$&u_i value=$&u_hi low=$&u_lo widen=$&u_widen transients=$&u_ntran status=$&u_status
  end
else
  echo udlex width table={{name}} i=$&u_i value=-1e30 low=-1e30 widen=0 transients=0 status=5
end
