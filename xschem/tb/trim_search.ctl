* CORNER
* Every analysis makes a plot of its own, so the results are kept in a plot made here.
op
set last = $curplot
setplot new
set results = $curplot
let corner_temp = {$last}.v(temperature)
let corner_vdd = {$last}.v(vdd)

* TRIM SEARCH AT 27 C AND 1.2 V
* Each measurement gives the output at Ix = Iy = 0 and the feedthrough of each input at 200 nA,
* in amperes. Measurement 0 has every code at 16 and 1 to 3 move one code each by 8, which gives
* the linear system solved for measurement 4. Measurement 5 takes one more step of it, and 6 to 11
* try each code a step either side of the better of 4 and 5. A step that fails leaves valid at 0,
* and the bench then makes its judged figures fail.
option temp=27
alter Vdd dc = 1.2
let trial = vector(3) * 0 + 16
let next = trial
let best = trial
let centre = trial
let best_cost = 1e30
let offset_at = vector(4)
let feed_x_at = vector(4)
let feed_y_at = vector(4)
let valid = 1
let index = 0
while index lt 12
  if index lt 4
    let trial = vector(3) * 0 + 16
    if index gt 0
      let trial[index - 1] = 24
    end
  end
  if (index eq 4) or (index eq 5)
    let trial = next
  end
  if index ge 6
    let trial = centre
    let which = floor((index - 6) / 2)
    let trial[which] = centre[which] + 2 * (index - 6 - 2 * which) - 1
    let trial = trial * (trial ge 0) * (trial le 31) + 31 * (trial gt 31)
  end
  let setting = trial[0]
  alter Vcode1 dc = $&setting
  let setting = trial[1]
  alter Vcode2 dc = $&setting
  let setting = trial[2]
  alter Vcode3 dc = $&setting

* One nested sweep of 3 x 3 points gives both feedthroughs: Ix runs inside, so points 3 to 5
* are Ix = -200 nA, 0, +200 nA at Iy = 0, and points 1 and 7 are Iy = -200 nA and +200 nA at
* Ix = 0. Only its first point starts from scratch, which halves the search's time against
* two sweeps a measurement.
  dc Ix -200n 200n 200n Iy -200n 200n 200n
  set last = $curplot
  setplot $results
  let sweep = 0
  let sweep = {$last}.i(vout_sense)
  let sweep_x = 0
  let sweep_y = 0
  if length(sweep) eq 9
    let sweep_x = sweep[3, 5]
    let sweep_y = vector(2)
    let sweep_y[0] = sweep[1]
    let sweep_y[1] = sweep[7]
  end
  if (length(sweep_x) ne 3) or (length(sweep_y) ne 2)
    let valid = 0
    break
  end
  let offset_now = sweep_x[1]
  let feed_x_now = (sweep_x[2] - sweep_x[0]) / 2
  let feed_y_now = (sweep_y[1] - sweep_y[0]) / 2
  let cost = offset_now^2 + feed_x_now^2 + feed_y_now^2
  if not (cost lt 1)
    let valid = 0
    break
  end

  if index lt 4
    let offset_at[index] = offset_now
    let feed_x_at[index] = feed_x_now
    let feed_y_at[index] = feed_y_now
  end
  if index eq 3
    let j11 = (offset_at[1] - offset_at[0]) / 8
    let j12 = (offset_at[2] - offset_at[0]) / 8
    let j13 = (offset_at[3] - offset_at[0]) / 8
    let j21 = (feed_x_at[1] - feed_x_at[0]) / 8
    let j22 = (feed_x_at[2] - feed_x_at[0]) / 8
    let j23 = (feed_x_at[3] - feed_x_at[0]) / 8
    let j31 = (feed_y_at[1] - feed_y_at[0]) / 8
    let j32 = (feed_y_at[2] - feed_y_at[0]) / 8
    let j33 = (feed_y_at[3] - feed_y_at[0]) / 8
    let det = j11 * (j22 * j33 - j23 * j32) - j12 * (j21 * j33 - j23 * j31) + j13 * (j21 * j32 - j22 * j31)
    let scale = sqrt(j11^2 + j21^2 + j31^2) * sqrt(j12^2 + j22^2 + j32^2) * sqrt(j13^2 + j23^2 + j33^2)
    if not (abs(det) gt 1e-6 * scale)
      let valid = 0
      break
    end
    let origin = vector(3) * 0 + 16
    let offset_now = offset_at[0]
    let feed_x_now = feed_x_at[0]
    let feed_y_now = feed_y_at[0]
  end
  if index eq 4
    let origin = trial
  end
  if (index eq 3) or (index eq 4)
    let next = origin
    let next[0] = origin[0] - ((j22 * j33 - j23 * j32) * offset_now - (j12 * j33 - j13 * j32) * feed_x_now + (j12 * j23 - j13 * j22) * feed_y_now) / det
    let next[1] = origin[1] - (-(j21 * j33 - j23 * j31) * offset_now + (j11 * j33 - j13 * j31) * feed_x_now - (j11 * j23 - j13 * j21) * feed_y_now) / det
    let next[2] = origin[2] - ((j21 * j32 - j22 * j31) * offset_now - (j11 * j32 - j12 * j31) * feed_x_now + (j11 * j22 - j12 * j21) * feed_y_now) / det
    let next = floor(next + 0.5)
    let next = next * (next ge 0) * (next le 31) + 31 * (next gt 31)
  end
  if (index ge 4) and (cost lt best_cost)
    let best = trial
    let best_cost = cost
  end
  if index eq 5
    let centre = best
  end
  let index = index + 1
end
let valid = valid * (index eq 12)
let saturated = vecmax((best lt 0.5) + (best gt 30.5)) gt 0

* CORNER RESTORED
option temp=$&corner_temp
alter Vdd dc = $&corner_vdd
