* brr_comparator input-referred noise, estimated from .noise around the integration phase

* ngspice has no periodic noise analysis and its devices are silent in transient,
* so the StrongARM is frozen where its input pair integrates: strobe high, both
* regeneration nodes held at vdd by sources, the held inputs driven from outside.
* The differential current into the two holding sources is what the pair
* integrates, and .noise refers it to the input. The integration time comes from
* a transient of the same block.
vdd vdd 0 {vdd}
vha xdut.ha 0 dc 2.36 ac 1
vhb xdut.hb 0 dc 2.36
vta track_a_h 0 0
vtab track_a_hb 0 {vdd}
vtb track_b_h 0 0
vtbb track_b_hb 0 {vdd}
vst strobe_h 0 {vdd}
vstb strobe_hb 0 0
vouta holda xdut.outa 0
vfa holda 0 {vdd}
voutb holdb xdut.outb 0
vfb holdb 0 {vdd}
hdiff ndiff 0 poly(2) vouta voutb 0 1 -1
rdiff ndiff 0 1g
xdut vdd 0 vref track_a_h track_a_hb track_b_h track_b_hb strobe_h strobe_hb decision_h brr_comparator
vvref vref 0 2.36
cdec decision_h 0 10f
btemp celsius 0 v = temper

* second copy for the integration time, 1 mV apart, strobe at 1 us
vha2 xint.ha 0 2.3605
vhb2 xint.hb 0 2.3595
vst2 strobe2_h 0 pulse(0 {vdd} 1u 2n 2n 1u 2u)
vstb2 strobe2_hb 0 pulse({vdd} 0 1u 2n 2n 1u 2u)
xint vdd 0 vref track_a_h track_a_hb track_b_h track_b_hb strobe2_h strobe2_hb decision2_h brr_comparator
cdec2 decision2_h 0 10f

.options reltol=1e-5 gmin=1e-15

.control
op
let kelvin = v(celsius) + 273.15
let kt = 1.380649e-23 * kelvin
set kt = "$&kt"

let tail_ua = 1e6 * (i(vouta) + i(voutb))
echo "tail_current_ua = $&tail_ua"

* transconductance of the pair into the holding sources
ac lin 1 1k 1k
let gm = abs(v(ndiff))
let gm_us = 1e6 * gm
echo "pair_gm_us = $&gm_us"

* what the pair alone should give, 2 x 4kT (2/3) / gm, to show that the devices are not silent
let expected_nv = 1e9 * sqrt(2 * 4 * $kt * 0.667 / gm)
echo "pair_thermal_estimate_nv = $&expected_nv"

* noise spectrum referred to ha
noise v(ndiff) vha dec 20 100 10g 1
setplot noise1
print all > noise_summary.txt
setplot noise2
let total_in_uv = 1e6 * inoise_total
echo "inoise_total_uv = $&total_in_uv"
setplot noise1
let f = frequency
let s = inoise_spectrum * inoise_spectrum
let n = length(f)
let white = s[n - 40]
let white_nv = 1e9 * sqrt(white)
echo "input_density_10meg_nv = $&white_nv"
let s_1k = 1e9 * sqrt(s[20])
echo "input_density_1k_nv = $&s_1k"

* integration time: strobe at 50% until the pair drains are 0.6 V below vdd,
* where the latch NMOS take over
tran 0.1n 1.4u 0.9u 0.1n
let supply = v(vdd)[0]
let drains = (v(xint.p) + v(xint.q)) / 2
let level = supply - 0.6
let half = supply / 2
meas tran t_strobe when v(strobe2_h)=$&half rise=1
meas tran t_drains when drains=$&level fall=1
let t_int = t_drains - t_strobe
set t_int = "$&t_int"
set supply = "$&supply"
let t_int_ns = 1e9 * t_int
echo "integration_time_ns = $&t_int_ns"

* noise that the integration passes, sinc squared above 1 kHz
* Anything slower stays put over the 0.1 ms search and counts as offset.
setplot noise1
let w = 0 * f
let k = 0
while k < n
  let x = pi * f[k] * $t_int
  if x > 0
    let w[k] = (sin(x) / x)^2
  end
  let k = k + 1
end
let area = 0
let k = 1
while k < n
  if f[k - 1] >= 1e3
    let area = area + (f[k] - f[k - 1]) * (s[k] * w[k] + s[k - 1] * w[k - 1]) / 2
  end
  let k = k + 1
end
let pair_noise_uv = 1e6 * sqrt(area)
echo "pair_noise_uv = $&pair_noise_uv"
set pair_noise_uv = "$&pair_noise_uv"


* kT/C of the two hold caps, each sampled on its own
* The capacitance on ha is taken from its admittance at 1 kHz with the strobe
* low, as it is when track_a opens.
alter vst dc = 0
alter vstb dc = $supply
ac lin 1 1k 1k
let c_hold = abs(imag(i(vha))) / (2 * pi * 1e3)
let c_hold_pf = 1e12 * c_hold
echo "hold_cap_pf = $&c_hold_pf"
let ktc_uv = 1e6 * sqrt(2 * $kt / c_hold)
echo "ktc_noise_uv = $&ktc_uv"
let total_uv = sqrt($pair_noise_uv^2 + ktc_uv^2)
echo "noise_sigma_uv = $&total_uv"
.endc
.end
