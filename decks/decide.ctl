* decision of {{name}} at point u_i: the boundary must lie between {{low}} and {{high}}
* a larger offset always gives more time, so the passing end is the upper one

* hold the measured edges at one time for every probe of the decision, because moving them
* shifts the step grid, and that alone moves the outcome near the boundary
let u_reach = abs({{low}})
if abs({{high}}) gt u_reach
  let u_reach = abs({{high}})
end
let u_reach = u_reach + 0.25e-9

* probes: 0 low, 1 high at the maximum step, 2 low, 3 high at half of it
* status: 1 decided, 6 the stored value was not there before the measured edge, 8 a probe
* set no outcome
let u_probe = 0
let u_status = 1
let u_decided = 1
let u_ntran = 0
while u_probe lt 4
  let u_upper = (u_probe eq 1) + (u_probe eq 3)
  let u_x = {{low}}
  if u_upper
    let u_x = {{high}}
  end
  let u_tmax = {{step}}
  if u_probe ge 2
    let u_tmax = {{rerun_step}}
  end

* start every outcome as neither pass nor fail, the text ones too, because a probe whose
* run fails sets nothing and would leave the last outcome standing
  let u_pass = -1
  let u_stateok = -1
  set u_passtext = -1
  set u_heldtext = -1
{{probe}}
  setplot const
  let u_ntran = u_ntran + 1
  echo udlex probe table={{name}} i=$&u_i j=$&u_j stage=$&u_probe offset=$&u_x pass=$&u_pass

* stop at the first probe that lost the stored value, set no outcome or disagrees
  let u_outcome = ((u_pass eq 0) + (u_pass eq 1)) * ((u_stateok eq 0) + (u_stateok eq 1))
  if u_stateok eq 0
    let u_status = 6
  else
    if u_outcome eq 0
      let u_status = 8
    end
  end
  if (u_status eq 1) * (u_pass eq u_upper)
    let u_probe = u_probe + 1
  else
    let u_decided = 0
    let u_probe = 4
  end
end

let u_total = u_total + u_ntran
echo udlex decision table={{name}} i=$&u_i j=$&u_j low={{low}} high={{high}} pass=$&u_decided transients=$&u_ntran status=$&u_status

* search in full when the decision does not pass
if u_decided eq 0
{{search}}
end
