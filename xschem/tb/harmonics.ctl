* CASES
* Each case drives one input with 200 nA at 50 kHz around zero and holds the other at its DC
* level, with the codes found (a code of -1) or with all three codes at the one given. The run
* covers eight periods, and harmonics 1 to 9 are taken over the last two on a 50 ns grid.
let case_count = length(case_driven)

* A vector of one element cannot be indexed, so one case is held twice.
if case_count eq 1
  let case_driven = vector(2) * 0 + case_driven
  let case_other = vector(2) * 0 + case_other
  let case_codes = vector(2) * 0 + case_codes
end
let distortions = vector(case_count + 1) * 0
let all_valid = valid
let index = 0
while index lt case_count
  let codes_now = best
  if case_codes[index] ge 0
    let codes_now = vector(3) * 0 + case_codes[index]
  end
  let setting = codes_now[0]
  alter Vcode1 dc = $&setting
  let setting = codes_now[1]
  alter Vcode2 dc = $&setting
  let setting = codes_now[2]
  alter Vcode3 dc = $&setting
  let level = case_other[index]
  if case_driven[index] eq 0
    alter Ix dc = 0
    alter @Ix[sin] = [ 0 200n 50k ]
    alter Iy dc = $&level
    alter @Iy[sin] = [ $&level 0 50k ]
  else
    alter Iy dc = 0
    alter @Iy[sin] = [ 0 200n 50k ]
    alter Ix dc = $&level
    alter @Ix[sin] = [ $&level 0 50k ]
  end
  tran 50n 160u 0 50n
  linearize i(vout_sense)
  set last = $curplot
  setplot $results
  let wave = 0
  let moment = 0
  let wave = {$last}.i(vout_sense)
  let moment = {$last}.time
  let found = 0
  let distortion = 0
  if (length(wave) eq 3201) and (length(moment) eq 3201)
    let window = (moment gt 119.975e-6) * (moment lt 159.975e-6)
    let share = mean(window)
    let amplitudes = vector(10) * 0
    let order = 1
    while order le 9
      let phase = 2 * pi * 50e3 * order * moment
      let in_phase = mean(wave * cos(phase) * window) / share
      let quadrature = mean(wave * sin(phase) * window) / share
      let amplitudes[order] = 2 * sqrt(in_phase ^ 2 + quadrature ^ 2)
      let order = order + 1
    end
    let harmonic_power = 0
    let order = 2
    while order le 9
      let harmonic_power = harmonic_power + amplitudes[order] ^ 2
      let order = order + 1
    end
    if amplitudes[1] gt 1e-12
      let distortion = 100 * sqrt(harmonic_power) / amplitudes[1]
      let found = distortion lt 1e6
    end
  end
  if found
    let distortions[index] = distortion
  end
  let all_valid = all_valid * found
  let index = index + 1
end

* FIGURES
* Each case is printed, and the judged figure is the worst of the cases.
let trim_code1 = best[0]
let trim_code2 = best[1]
let trim_code3 = best[2]
print trim_code1
print trim_code2
print trim_code3
print saturated
if all_valid
  if case_count gt 0
    let case1_thd_pct = distortions[0]
    print case1_thd_pct
  end
  if case_count gt 1
    let case2_thd_pct = distortions[1]
    print case2_thd_pct
  end
  if case_count gt 2
    let case3_thd_pct = distortions[2]
    print case3_thd_pct
  end
  if case_count gt 3
    let case4_thd_pct = distortions[3]
    print case4_thd_pct
  end
  if case_count gt 4
    let case5_thd_pct = distortions[4]
    print case5_thd_pct
  end
  if case_count gt 5
    let case6_thd_pct = distortions[5]
    print case6_thd_pct
  end
  let thd_pct = vecmax(distortions[0, case_count - 1])
  print thd_pct
end
