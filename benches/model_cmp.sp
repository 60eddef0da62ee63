broadrailref model: offset and delay of brr_comparator alone
.include header.spice
.include cells.spice

* VREF source: A level until the swap, B level after, through the loop's output impedance
vdset dset 0 0
vsel sel 0 pwl(0 0.5 11u 0.5 11.1u -0.5)
bvref vsrc 0 v = {vref_nominal} + v(dset)*v(sel)
rvref vsrc vref 1.5k
cvref vref 0 {cload}

* one round of brr_cal through level-shifter-like drivers
vta ta 0 pwl(0 {vdd} 10u {vdd} 10.002u 0)
vtab tab 0 pwl(0 0 10u 0 10.002u {vdd})
vtb tb 0 pwl(0 {vdd} 1u {vdd} 1.002u 0 11u 0 11.002u {vdd} 20u {vdd} 20.002u 0)
vtbb tbb 0 pwl(0 0 1u 0 1.002u {vdd} 11u {vdd} 11.002u 0 20u 0 20.002u {vdd})
vst st 0 pwl(0 0 21u 0 21.002u {vdd} 22u {vdd} 22.002u 0)
vstb stb 0 pwl(0 {vdd} 21u {vdd} 21.002u 0 22u 0 22.002u {vdd})
rta ta track_a_h 2k
rtab tab track_a_hb 2k
rtb tb track_b_h 2k
rtbb tbb track_b_hb 2k
rst st strobe_h 2k
rstb stb strobe_hb 2k

vdd vdd 0 {vdd}
vrail rail 0 {vdd}
xdut vdd 0 vref track_a_h track_a_hb track_b_h track_b_hb strobe_h strobe_hb decision_h brr_comparator
cdec decision_h 0 10f

* The default gmin across every junction drains about 20 pA from each hold node,
* which reads as 0.1 mV of offset. The configuration's rshunt of 1e12 does the same
* through every device's inner nodes and reads as 60 uV, so it is raised here.
.options reltol=1e-5 gmin=1e-15 rshunt=1e14
* The latch starts low, so that the delay run sees its decision rise.
.ic v(xdut.ha)={vref_nominal} v(xdut.hb)={vref_nominal} v(decision_h)=0

.control
* offset by bisection to 16 uV, inside six sigma of the block's own 40-seed run
let low = -0.25e-3
let high = 0.25e-3
let step = 0
while step < 5
  let middle = (low + high)/2
  alter vdset dc = $&middle
  tran 5n 21.5u 0 100n
  let last = decision_h[length(decision_h) - 1]
  let half = v(rail)[0]/2
  if last > half
    let high = middle
  else
    let low = middle
  end
  destroy all
  let step = step + 1
end
let offset = (low + high)/2
echo "fit comparator_offset $&offset"

* delay from the strobe at 2 mV beyond the offset
let overdrive = offset + 2e-3
alter vdset dc = $&overdrive
tran 5n 22u 0 5n
let half = v(rail)[0]/2
meas tran delay trig v(strobe_h) val=$&half rise=1 targ v(decision_h) val=$&half rise=1
echo "fit comparator_delay $&delay"
.endc
.end
