* {{name}} at every slew of u_dslews
setplot const
let u_given = 0
let u_given_centre = 0
let u_found = vector({{length}}) * 0
let u_okv = vector({{length}}) * 0
let u_i = 0
while u_i lt {{points}}
  let u_j = 0
  let u_k = u_i
  let u_sw = u_dslews[u_i]
  let u_col = u_wcol[u_i]
{{point}}
  let u_i = u_i + 1
end
