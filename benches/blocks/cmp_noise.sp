* brr_comparator input-referred noise, estimated from .noise in frozen states

* ngspice has no periodic noise analysis and its devices are silent in transient,
* so each stage is frozen where it matters and its .noise is weighted by hand.
* xdut: the StrongARM where its pair integrates, strobe high, both regeneration
* nodes held at vdd by sources, the latch gates driven from outside around cm.
* The differential current into the two holding sources is what the pair
* integrates. xpre: the preamplifier with both holds and the latch gates
* floating, as between the end of auto-zero and the strobe. The integration time
* comes from a transient of a third copy.
vdd vdd 0 {vdd}
vta track_a_h 0 0
vtab track_a_hb 0 {vdd}
vtb track_b_h 0 0
vtbb track_b_hb 0 {vdd}
vst strobe_h 0 {vdd}
vstb strobe_hb 0 0
vvref vref 0 2.36
btemp celsius 0 v = temper

* StrongARM
vha xdut.ha 0 2.36
vhb xdut.hb 0 2.36
egp gp_cm 0 xdut.cm 0 1
vgp xdut.gp gp_cm dc 0 ac 1
egq gq_cm 0 xdut.cm 0 1
vgq xdut.gq gq_cm 0
vouta holda xdut.outa 0
vfa holda 0 {vdd}
voutb holdb xdut.outb 0
vfb holdb 0 {vdd}
hdiff ndiff 0 poly(2) vouta voutb 0 1 -1
rdiff ndiff 0 1g
xdut vdd 0 vref track_a_h track_a_hb track_b_h track_b_hb strobe_h strobe_hb decision_h brr_comparator
cdec decision_h 0 10f

* preamplifier
* The 10 Tohm resistors give the floating latch gates a DC level. Their noise
* lies far below the band that the auto-zero passes.
vha_pre xpre.ha 0 dc 2.36 ac 1
vhb_pre xpre.hb 0 2.36
rgp_pre xpre.gp xpre.cm 1e13
rgq_pre xpre.gq xpre.cm 1e13
voa_pre holda_pre xpre.outa 0
vfa_pre holda_pre 0 {vdd}
vob_pre holdb_pre xpre.outb 0
vfb_pre holdb_pre 0 {vdd}
xpre vdd 0 vref track_a_h track_a_hb track_b_h track_b_hb strobe_h strobe_hb decision_pre_h brr_comparator
cdec_pre decision_pre_h 0 10f

* integration time, latch gates 1 mV apart, strobe at 1 us
vha_int xint.ha 0 2.36
vhb_int xint.hb 0 2.36
egp_int xint.gp 0 xint.cm 0 1
bgq_int xint.gq 0 v = v(xint.cm) - 1m
vst_int strobe_int_h 0 pulse(0 {vdd} 1u 2n 2n 1u 2u)
vstb_int strobe_int_hb 0 pulse({vdd} 0 1u 2n 2n 1u 2u)
xint vdd 0 vref track_a_h track_a_hb track_b_h track_b_hb strobe_int_h strobe_int_hb decision_int_h brr_comparator
cdec_int decision_int_h 0 10f

.options reltol=1e-5 gmin=1e-15

.control
op
let kelvin = v(celsius) + 273.15
let kt = 1.380649e-23 * kelvin
set kt = "$&kt"

let tail_ua = 1e6 * (i(vouta) + i(voutb))
echo "tail_current_ua = $&tail_ua"

* gains: latch pair into the holding sources, preamplifier to the latch gates
ac lin 1 10k 10k
let gm = abs(v(ndiff))
let gm_us = 1e6 * gm
echo "pair_gm_us = $&gm_us"
let gain = abs(v(xpre.gp) - v(xpre.gq))
set gain = "$&gain"
echo "gain_to_latch = $&gain"

* what the pair alone should give, 2 x 4kT (2/3) / gm, to show that the devices are not silent
let expected_nv = 1e9 * sqrt(2 * 4 * $kt * 0.667 / gm)
echo "pair_thermal_estimate_nv = $&expected_nv"

* StrongARM spectrum referred to its gates
noise v(ndiff) vgp dec 20 100 10g 1
setplot noise1
let f = frequency
let s = inoise_spectrum * inoise_spectrum
let n = length(f)
let white_nv = 1e9 * sqrt(s[n - 40])
echo "latch_density_10meg_nv = $&white_nv"

* integration time: strobe at 50% until the pair drains are 0.6 V below vdd,
* where the latch NMOS take over
tran 0.1n 1.4u 0.9u 0.1n
let supply = v(vdd)[0]
let drains = (v(xint.p) + v(xint.q)) / 2
let level = supply - 0.6
let half = supply / 2
meas tran t_strobe when v(strobe_int_h)=$&half rise=1
meas tran t_drains when drains=$&level fall=1
let t_int = t_drains - t_strobe
set t_int = "$&t_int"
set supply = "$&supply"
let t_int_ns = 1e9 * t_int
echo "integration_time_ns = $&t_int_ns"

* latch noise that the integration passes, sinc squared above 1 kHz, referred
* back through the preamplifier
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
let latch_noise_uv = 1e6 * sqrt(area) / $gain
echo "latch_noise_uv = $&latch_noise_uv"
set latch_noise_uv = "$&latch_noise_uv"

* preamplifier noise at the latch gates
* It is sampled once when auto-zero ends and again at the strobe 11 us later,
* so the output spectrum is weighted by 4 sin^2(pi f 11 us) and referred to
* the input by the gain. The auto-zero sample sees a narrower band, because the
* coupling caps then load the drains, so the estimate errs high.
noise v(xpre.gp, xpre.gq) vha_pre dec 20 100 10g 1
setplot noise3
let f = frequency
let s = onoise_spectrum * onoise_spectrum
let n = length(f)
let in_nv = 1e9 * sqrt(s[40]) / $gain
echo "preamp_density_10k_nv = $&in_nv"
let area = 0
let w = 4 * sin(pi * f * 11e-6)^2
let k = 1
while k < n
  let area = area + (f[k] - f[k - 1]) * (s[k] * w[k] + s[k - 1] * w[k - 1]) / 2
  let k = k + 1
end
let preamp_noise_uv = 1e6 * sqrt(area) / $gain
echo "preamp_noise_uv = $&preamp_noise_uv"
set preamp_noise_uv = "$&preamp_noise_uv"

* kT/C of the hold caps and of the latch gates
* Each capacitance is taken from its admittance at 1 kHz with the strobe low,
* as it is when the switches open. One hold node is sampled twice, or both
* once, so the hold term is the kT/C of two samples either way.
alter vst dc = 0
alter vstb dc = $supply
alter @vgp[acmag] = 0
alter @vha[acmag] = 1
ac lin 1 1k 1k
let c_hold = abs(imag(i(vha))) / (2 * pi * 1e3)
let c_hold_pf = 1e12 * c_hold
echo "hold_cap_pf = $&c_hold_pf"
let ktc_uv = 1e6 * sqrt(2 * $kt / c_hold)
echo "ktc_noise_uv = $&ktc_uv"
set ktc_uv = "$&ktc_uv"
alter @vha[acmag] = 0
alter @vgp[acmag] = 1
ac lin 1 1k 1k
let c_gate = abs(imag(i(vgp))) / (2 * pi * 1e3)
let c_gate_pf = 1e12 * c_gate
echo "latch_gate_cap_pf = $&c_gate_pf"
let gate_ktc_uv = 1e6 * sqrt(2 * $kt / c_gate) / $gain
echo "gate_ktc_noise_uv = $&gate_ktc_uv"

let total_uv = sqrt($latch_noise_uv^2 + $preamp_noise_uv^2 + $ktc_uv^2 + gate_ktc_uv^2)
echo "noise_sigma_uv = $&total_uv"
.endc
.end
