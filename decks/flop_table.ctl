{{check}}
{{vectors}}
let u_i = 0
while u_i lt {{rows}}
  let u_j = 0
  while u_j lt {{columns}}
    let u_k = u_i * {{columns}} + u_j
    let u_sd = u_dslews[u_i]
    let u_sc = u_cslews[u_j]
* a point that an earlier part of the session found keeps its value
    if u_done[u_k] eq 0
{{point}}
    end
    let u_j = u_j + 1
  end
  let u_i = u_i + 1
end
