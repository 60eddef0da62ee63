broadrailref noise: VREF output noise from .noise at the operating point

.include benches/brr_dc_reference.spice

Vdd vdd 0 dc {vdd} ac 1

* KLU stays off, because ngspice's .noise is wrong under it. rshunt matches the
* sign-off benches. It is a matrix option, not a device, so it adds no generator.
.options rshunt=1e12

.control
* spectrum at vref, 20 points a decade from 0.1 Hz
noise v(vref) vdd dec 20 0.1 10meg
setplot noise1
let f = frequency
let count = length(f)
if count < 161
  echo "Error: the noise sweep stopped after $&count of 161 points"
end

* spot densities at exact points of the grid
let spot = vector(2)
let spot_freq = vector(2)
let spot_freq[0] = 10
let spot_freq[1] = 1e3
let found = 0
let k = 0
while k < count
  let here = real(f[k])
  if abs(here/spot_freq[0] - 1) < 1e-6
    let spot[0] = 1e9 * onoise_spectrum[k]
    let found = found + 1
  end
  if abs(here/spot_freq[1] - 1) < 1e-6
    let spot[1] = 1e9 * onoise_spectrum[k]
    let found = found + 1
  end
  let k = k + 1
end
if found eq 2
  let at_10hz = spot[0]
  let at_1khz = spot[1]
  echo "noise_10hz_nv = $&at_10hz"
  echo "noise_1khz_nv = $&at_1khz"
else
  echo "Error: 10 Hz or 1 kHz is not on the noise grid"
end

* 0.1 to 10 Hz, with every generator's share for the post script
noise v(vref) vdd dec 20 0.1 10 1
setplot noise4
let band_uv = 1e6 * onoise_total
echo "noise_0p1_10hz_uv = $&band_uv"
print all > noise_generators.txt

.endc
.end
