* CODES FOUND
let setting = best[0]
alter Vcode1 dc = $&setting
let setting = best[1]
alter Vcode2 dc = $&setting
let setting = best[2]
alter Vcode3 dc = $&setting

* CASES
* Each case drives one input with AC and holds the other at its DC level. The -3 dB point is
* interpolated on a log scale between the two points around it, and a case whose response never
* falls 3 dB by 1 GHz, or which did not run, leaves every figure unprinted.
let case_count = length(case_driven)

* A vector of one element cannot be indexed, so one case is held twice.
if case_count eq 1
  let case_driven = vector(2) * 0 + case_driven
  let case_other = vector(2) * 0 + case_other
end
let bandwidths = vector(case_count + 1) * 0
let peakings = vector(case_count + 1) * 0
let all_valid = valid
let index = 0
while index lt case_count
  let level = case_other[index]
  if case_driven[index] eq 0
    alter @Ix[acmag] = 1
    alter @Iy[acmag] = 0
    alter Ix dc = 0
    alter Iy dc = $&level
  else
    alter @Ix[acmag] = 0
    alter @Iy[acmag] = 1
    alter Ix dc = $&level
    alter Iy dc = 0
  end
  ac dec 40 1k 1g
  set last = $curplot
  setplot $results
  let response = 0
  let frequency = 0
  let response = mag({$last}.i(vout_sense))
  let frequency = real({$last}.frequency)
  let found = 0
  let peak = 0
  let bandwidth = 0
  if (length(response) eq 241) and (length(frequency) eq 241) and (response[0] gt 0)
    let ratio = response / response[0]
    let peak = vecmax(ratio)
    let step = 1
    while step lt 241
      if ratio[step] lt 0.70710678
        let share = (ln(ratio[step - 1]) - ln(0.70710678)) / (ln(ratio[step - 1]) - ln(ratio[step]))
        let bandwidth = frequency[step - 1] * (frequency[step] / frequency[step - 1]) ^ share
        let found = 1
        break
      end
      let step = step + 1
    end
  end
  if found
    let bandwidths[index] = bandwidth
    let peakings[index] = db(peak)
  end
  let all_valid = all_valid * found
  let index = index + 1
end

* FIGURES
* Each case is printed, and the judged figures are the worst of the cases.
let trim_code1 = best[0]
let trim_code2 = best[1]
let trim_code3 = best[2]
print trim_code1
print trim_code2
print trim_code3
print saturated
if all_valid
  let case1_bandwidth_mhz = bandwidths[0] / 1e6
  let case1_peaking_db = peakings[0]
  print case1_bandwidth_mhz
  print case1_peaking_db
  if case_count gt 1
    let case2_bandwidth_mhz = bandwidths[1] / 1e6
    let case2_peaking_db = peakings[1]
    print case2_bandwidth_mhz
    print case2_peaking_db
  end
  if case_count gt 2
    let case3_bandwidth_mhz = bandwidths[2] / 1e6
    let case3_peaking_db = peakings[2]
    print case3_bandwidth_mhz
    print case3_peaking_db
  end
  if case_count gt 3
    let case4_bandwidth_mhz = bandwidths[3] / 1e6
    let case4_peaking_db = peakings[3]
    print case4_bandwidth_mhz
    print case4_peaking_db
  end
  let bandwidth_mhz = vecmin(bandwidths[0, case_count - 1]) / 1e6
  let peaking_db = vecmax(peakings[0, case_count - 1])
  print bandwidth_mhz
  print peaking_db
end
