* bisection of {{name}} at point u_k
* the bracket is centred on the given value, or else on one extrapolated in slew from the
* two nearest points found
* a larger offset always gives more time, so the passing end is u_hi
let u_have = u_given
let u_centre = u_given_centre
if (u_have eq 0) * (u_j ge 2)
  let u_n1 = u_k - 1
  let u_n2 = u_k - 2
  let u_f1 = u_found[u_n1]
  let u_f2 = u_found[u_n2]
  let u_s0 = u_cslews[u_j]
  let u_jm1 = u_j - 1
  let u_jm2 = u_j - 2
  let u_s1 = u_cslews[u_jm1]
  let u_s2 = u_cslews[u_jm2]
  if u_okv[u_n1] * u_okv[u_n2]
    let u_centre = u_f1 + (u_f1 - u_f2) * (u_s0 - u_s1) / (u_s1 - u_s2)
    let u_have = 1
  end
end
if (u_have eq 0) * (u_j ge 1)
  let u_n1 = u_k - 1
  if u_okv[u_n1]
    let u_centre = u_found[u_n1]
    let u_have = 1
  end
end
if (u_have eq 0) * (u_i ge 2)
  let u_n1 = u_k - {{columns}}
  let u_n2 = u_k - 2 * {{columns}}
  let u_f1 = u_found[u_n1]
  let u_f2 = u_found[u_n2]
  let u_s0 = u_dslews[u_i]
  let u_im1 = u_i - 1
  let u_im2 = u_i - 2
  let u_s1 = u_dslews[u_im1]
  let u_s2 = u_dslews[u_im2]
  if u_okv[u_n1] * u_okv[u_n2]
    let u_centre = u_f1 + (u_f1 - u_f2) * (u_s0 - u_s1) / (u_s1 - u_s2)
    let u_have = 1
  end
end
if (u_have eq 0) * (u_i ge 1)
  let u_n1 = u_k - {{columns}}
  if u_okv[u_n1]
    let u_centre = u_found[u_n1]
    let u_have = 1
  end
end

* starting bracket
if u_have
  let u_lo = u_centre - {{width}} / 2
  let u_hi = u_centre + {{width}} / 2
else
  let u_lo = 0
  let u_hi = {{width}}
end

* hold the measured edges at one time for every probe of the point, because moving them
* shifts the step grid, and that alone moves the outcome near the boundary
let u_reach = abs(u_lo)
if abs(u_hi) gt u_reach
  let u_reach = abs(u_hi)
end
let u_reach = u_reach + 0.25e-9

* stages: 0 probe lo, 1 probe hi, 2 widened lo, 3 widened hi, 4 halve, 5 rerun below,
* 6 rerun above, 7 decide, 8 stop at a missing stored value, 9 done
* status: 1 found, 2 one-sided after the last widening, 3 rerun changed, 4 ends inverted,
* 6 the stored value was not there before the measured edge
let u_stage = 0
let u_status = 0
let u_widen = 0
let u_ntran = 0
let u_plo = 0
let u_phi = 0
let u_pass = 0
while u_stage lt 9
  let u_tmax = {{step}}
  if (u_stage eq 0) + (u_stage eq 2)
    let u_x = u_lo
  end
  if (u_stage eq 1) + (u_stage eq 3)
    let u_x = u_hi
  end
* the reruns take the final bracket widened about its middle to exactly the tolerance,
* because an end that lies closer to the boundary than the change of step moves it would
* flip however well the search has converged
  if u_stage eq 5
    let u_x = (u_lo + u_hi) / 2 - {{tolerance}} / 2
  end
  if u_stage eq 6
    let u_x = (u_lo + u_hi) / 2 + {{tolerance}} / 2
  end
  if u_stage eq 4
    let u_x = (u_lo + u_hi) / 2
  end
  if u_stage ge 5
    let u_tmax = {{rerun_step}}
  end

{{probe}}
  setplot const
  let u_ntran = u_ntran + 1
  echo udlex probe table={{name}} i=$&u_i j=$&u_j stage=$&u_stage offset=$&u_x pass=$&u_pass
  if u_stateok eq 0
    let u_status = 6
    let u_stage = 8
  end

  if u_stage eq 8
    let u_stage = 9
  else
  if u_stage eq 0
    let u_plo = u_pass
    let u_stage = 1
  else
    if u_stage eq 1
      let u_phi = u_pass
      let u_stage = 7
    else
      if u_stage eq 2
        let u_plo = u_pass
        let u_stage = 7
      else
        if u_stage eq 3
          let u_phi = u_pass
          let u_stage = 7
        else
          if u_stage eq 4
            if u_pass
              let u_hi = u_x
            else
              let u_lo = u_x
            end
            let u_stage = 7
          else
            if u_stage eq 5
              if u_pass
                let u_status = 3
                let u_stage = 9
              else
                let u_stage = 6
              end
            else
              if u_pass
                let u_status = 1
              else
                let u_status = 3
              end
              let u_stage = 9
            end
          end
        end
      end
    end
  end
  end

* widen towards the side that both ends point to, keeping the nearer end
  if u_stage eq 7
    if u_plo * u_phi
      if u_widen ge {{max_widen}}
        let u_status = 2
        let u_stage = 9
      else
        let u_widen = u_widen + 1
        let u_hi = u_lo
        let u_phi = u_plo
        let u_lo = u_lo - {{widen_step}}
        let u_stage = 2
      end
    else
      if (1 - u_plo) * (1 - u_phi)
        if u_widen ge {{max_widen}}
          let u_status = 2
          let u_stage = 9
        else
          let u_widen = u_widen + 1
          let u_lo = u_hi
          let u_plo = u_phi
          let u_hi = u_hi + {{widen_step}}
          let u_stage = 3
        end
      else
        if u_plo * (1 - u_phi)
          let u_status = 4
          let u_stage = 9
        else
          if u_hi - u_lo lt {{tolerance}}
            let u_stage = 5
          else
            let u_stage = 4
          end
        end
      end
    end
  end
end

* keep the result for the next point's bracket as it is printed, so a resumed session
* that reads it back centres its brackets on exactly the same value
set u_foundtext = $&u_hi
let u_found[u_k] = $u_foundtext
let u_okv[u_k] = u_status eq 1
let u_total = u_total + u_ntran
echo udlex constraint table={{name}} i=$&u_i j=$&u_j value=$&u_hi low=$&u_lo widen=$&u_widen transients=$&u_ntran reach=$&u_reach status=$&u_status
