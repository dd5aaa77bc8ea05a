* {{pin}} starts at {{l0}}, moves to {{l1}} at {{first}} and to {{l2}} at {{second}}, then {{then}}
  let u_wt_{{node}}_1 = {{first}} - u_rf / 2
  let u_wt_{{node}}_2 = {{first}} + u_rf / 2
  let u_wt_{{node}}_3 = {{second}} - u_rf / 2
  let u_wt_{{node}}_4 = {{second}} + u_rf / 2
  let u_wt_{{node}}_5 = u_q1
  let u_wt_{{node}}_6 = u_q2
  let u_wt_{{node}}_7 = u_q3
  let u_wt_{{node}}_8 = u_q4
  let u_wt_{{node}}_9 = u_q5
  let u_wt_{{node}}_10 = u_q6
* stop the session at time points that do not increase, because ngspice runs such a PWL
* without a word
  let u_pwlok = u_wt_{{node}}_1 gt 0
  let u_pwlok = u_pwlok * (u_wt_{{node}}_2 gt u_wt_{{node}}_1) * (u_wt_{{node}}_3 gt u_wt_{{node}}_2)
  let u_pwlok = u_pwlok * (u_wt_{{node}}_4 gt u_wt_{{node}}_3) * (u_wt_{{node}}_5 gt u_wt_{{node}}_4)
  let u_pwlok = u_pwlok * (u_wt_{{node}}_6 gt u_wt_{{node}}_5) * (u_wt_{{node}}_7 gt u_wt_{{node}}_6)
  let u_pwlok = u_pwlok * (u_wt_{{node}}_8 gt u_wt_{{node}}_7) * (u_wt_{{node}}_9 gt u_wt_{{node}}_8)
  let u_pwlok = u_pwlok * (u_wt_{{node}}_10 gt u_wt_{{node}}_9)
  if u_pwlok eq 0
    echo error: udlex stopped because the PWL time points of v{{node}} do not increase at width $&u_x s and slew $&u_sw s
    echo udlex width table={{name}} i=$&u_i value=-1e30 low=-1e30 widen=0 transients=0 status=7
    quit
  end
  alterparam w_{{node}}_l0 = {{l0}}
  alterparam w_{{node}}_l1 = {{l0}}
  alterparam w_{{node}}_l2 = {{l1}}
  alterparam w_{{node}}_l3 = {{l1}}
  alterparam w_{{node}}_l4 = {{l2}}
{{levels}}
{{times}}
