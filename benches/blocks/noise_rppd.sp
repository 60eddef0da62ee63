broadrailref noise_rppd: one rppd unit strip in .noise against 4kTR

Vdd vdd 0 {vdd}
Istrip vdd strip dc 10u ac 1
Xstrip strip 0 0 rppd w=1u l=20u b=0
btemp celsius 0 v = temper

.control
op
let kelvin = v(celsius) + 273.15
set kelvin = "$&kelvin"
let strip_ohm = v(strip) / 10e-6
echo "strip_ohm = $&strip_ohm"

* The gain from Istrip to the strip is its small-signal resistance, so onoise
* over inoise is R as .noise sees it.
noise v(strip) istrip dec 1 10 100k
setplot noise1
if length(frequency) < 5
  echo "Error: the noise sweep of the strip is incomplete"
end
let ac_ohm = real(onoise_spectrum[4] / inoise_spectrum[4])
let thermal_nv = 1e9 * sqrt(4 * 1.380649e-23 * $kelvin * ac_ohm)
let white_nv = 1e9 * onoise_spectrum[4]
let flicker_nv = 1e9 * onoise_spectrum[0]
let ratio = white_nv / thermal_nv
echo "strip_ac_ohm = $&ac_ohm"
echo "strip_4ktr_nv = $&thermal_nv"
echo "strip_noise_100khz_nv = $&white_nv"
echo "strip_noise_10hz_nv = $&flicker_nv"
echo "strip_noise_over_4ktr = $&ratio"
.endc
.end
