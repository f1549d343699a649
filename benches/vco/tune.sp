vco_core tuning curve over vtune 0 to 1.2 V

Vdd vdd 0 {vdd}
Vtune vtune 0 0
Ibias vdd ibias 100u
Xdut outp outn vtune ibias vdd 0 vco_core

* start-up kick
Ikick outn outp pulse(0 200u 0.1n 50p 50p 0.5n 1)

.control
set num_threads=1
set numdgt=7

* grid 0 to 1.2 V, then two points around the peak slope
let vpoints = vector(9)*0.2
let freq = vector(9)*0
let slope = vector(6)*0
let k = 0

while k < 9

  * peak from the steepest chord and its neighbours
  if k = 7
    let i = 0
    let steep = 0
    while i < 6
      let slope[i] = abs(freq[i+1] - freq[i])/0.2
      if slope[i] > slope[steep]
        let steep = i
      end
      let i = i + 1
    end
    let centre = steep
    if centre < 1
      let centre = 1
    end
    if centre > 4
      let centre = 4
    end
    let before = slope[centre-1]
    let middle = slope[centre]
    let after = slope[centre+1]
    let curvature = before - 2*middle + after
    let vpeak = 0.2*steep + 0.1
    if curvature < 0
      let vpeak = 0.2*centre + 0.1 + 0.1*(before - after)/curvature
    else
      * slopes with no interior maximum rise toward the end of the range
      if steep = 0
        let vpeak = 0
      end
      if steep = 5
        let vpeak = 1.2
      end
    end
    let lowest = 0.2*steep - 0.1
    let highest = 0.2*steep + 0.3
    if vpeak < lowest
      let vpeak = lowest
    end
    if vpeak > highest
      let vpeak = highest
    end
    if vpeak < 0.025
      let vpeak = 0.025
    end
    if vpeak > 1.175
      let vpeak = 1.175
    end
    let vpoints[7] = vpeak - 0.025
    let vpoints[8] = vpeak + 0.025
  end

  let vnow = vpoints[k]
  alter Vtune dc = $&vnow
  tran 2.5p 50n 0 2.5p

  * mean period over whole cycles of the window
  let vdiff = v(outp) - v(outn)
  meas tran tfirst when vdiff=0 rise=1 from=40n to=50n
  meas tran tsecond when vdiff=0 rise=2 from=40n to=50n
  meas tran tlast when vdiff=0 rise=last from=40n to=50n
  let cycles = floor((tlast - tfirst)/(tsecond - tfirst) + 0.5)
  let freq[k] = cycles/(tlast - tfirst)
  destroy
  let k = k + 1
end

* band edges and local slopes
let f_low_ghz = vecmin(freq[0,6])/1e9
let f_high_ghz = vecmax(freq[0,6])/1e9
let kvco_peak_mhz_v = abs(freq[8] - freq[7])/0.05/1e6

let largest = 0
let smallest = 1e30
let i = 0
while i < 6
  let bottom = freq[i]
  let top = freq[i+1]
  if freq[i+1] < freq[i]
    let bottom = freq[i+1]
    let top = freq[i]
  end
  if top > 2.45e9
    if bottom < 2.75e9
      let chord = slope[i]/1e6
      if chord > largest
        let largest = chord
      end
      if chord < smallest
        let smallest = chord
      end
    end
  end
  let i = i + 1
end
let fpeak = (freq[7] + freq[8])/2
if fpeak > 2.45e9
  if fpeak < 2.75e9
    if kvco_peak_mhz_v > largest
      let largest = kvco_peak_mhz_v
    end
  end
end

print vpoints freq
print f_low_ghz
print f_high_ghz
print kvco_peak_mhz_v

* no ratio is printed when no chord reaches into the band
if smallest < 1e30
  let kvco_ratio = largest/smallest
  print kvco_ratio
else
  echo no tuning chord lies in 2.45 to 2.75 GHz
end
.endc
.end
