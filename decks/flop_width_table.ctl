* {{name}} at every slew of u_dslews
setplot const
let u_given = 0
let u_given_centre = 0
{{vectors}}
let u_i = 0
while u_i lt {{points}}
  let u_j = 0
  let u_k = u_i
  let u_sw = u_dslews[u_i]
  let u_col = u_wcol[u_i]
* a slew that an earlier part of the session found in every side state keeps its values
  if u_done[u_i] eq 0
{{point}}
  end
  let u_i = u_i + 1
end
