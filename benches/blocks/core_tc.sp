vref against temperature at 3.3 V
vdd vdd 0 {vdd}
vlo lo 0 0
xcore ref ref 0 is x lg la lb lo vdd vdd vdd vdd vdd vdd lo brr_core
xamp vdd 0 is ref brr_current_amp
xstart vdd 0 ref x ok brr_startup
cl ref 0 {cload}
.control
alter vdd dc = 3.3
dc temp 0 110 10
let dr1 = v(xcore.b2) - v(xcore.b1)
let vbe4 = v(xcore.n4)
let vm = v(ref) - v(xcore.e5)
print v(ref) dr1 vbe4 vm v(x) v(xcore.tail) v(is)
let vmax = vecmax(v(ref))
let vmin = vecmin(v(ref))
let vmid = (vmax + vmin) / 2
let tc = (vmax - vmin) / vmid / 110 * 1e6
let v0 = v(ref)[0]
let v110 = v(ref)[11]
echo "vref_0c = $&v0"
echo "vref_110c = $&v110"
echo "tc_ppm = $&tc"
.endc
.end
