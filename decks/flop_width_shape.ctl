* measured pulse from u_ps lasting u_x between its 50% points, with ramps of u_r: times u_q1
* to u_q6 and their levels u_f1 to u_f6 as shares of the swing; a pulse shorter than its
* ramps is a triangle whose edges keep their slope
  let u_f = 0.5 + u_x / (2 * u_r)
  let u_f = u_f * (u_f gt 0)
  let u_f = u_f + (1 - u_f) * (u_f gt 1)
  let u_q1 = u_ps - u_r / 2
  let u_q6 = u_ps + u_x + u_r / 2
  let u_q3 = u_q1 + u_r * u_f
  let u_q4 = u_q6 - u_r * u_f
  let u_q2 = (u_q1 + u_q3) / 2
  let u_q5 = (u_q4 + u_q6) / 2
  let u_f1 = 0
  let u_f2 = u_f / 2
  let u_f3 = u_f
  let u_f4 = u_f
  let u_f5 = u_f / 2
  let u_f6 = 0
* draw knees closer than 0.01 ps as one apex, and put the two spare points on the falling
* edge, so that no two time points coincide
  if u_q4 - u_q3 lt 0.01e-12
    let u_q3 = (u_q3 + u_q4) / 2
    let u_q2 = (u_q1 + u_q3) / 2
    let u_q4 = (u_q3 + u_q6) / 2
    let u_q5 = (u_q4 + u_q6) / 2
    let u_f4 = u_f / 2
    let u_f5 = u_f / 4
  end
* a width of minus one ramp or less leaves no pulse at all
  if u_r * u_f lt 0.01e-12
    let u_q2 = u_q1 + 1e-12
    let u_q3 = u_q1 + 2e-12
    let u_q4 = u_q1 + 3e-12
    let u_q5 = u_q1 + 4e-12
    let u_q6 = u_q1 + 5e-12
    let u_f2 = 0
    let u_f3 = 0
    let u_f4 = 0
    let u_f5 = 0
  end
