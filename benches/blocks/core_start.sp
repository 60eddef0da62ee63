start-up of the self-biased loop from a supply ramp
.param vend = {min(vdd, 2.97)}
vdd vdd 0 pwl(0 0 {ramp} {vend})
vlo lo 0 0
rhi vdd hi 1k
xcore ref ref 0 is x lg la lb lo hi hi hi hi hi hi lo brr_core
xamp vdd 0 is ref brr_current_amp
xstart vdd 0 ref x ok brr_startup
cl ref 0 {cload}
.control
set num_threads=1
tran 20n 100u
let vfinal = v(ref)[length(v(ref)) - 1]
let tol = 0.005 * vfinal
let bad = abs(v(ref) - vfinal) gt tol
let late = time * bad
let t_settle = vecmax(late) * 1e6
let fine = abs(v(ref) - vfinal) gt 0.0002 * vfinal
let late_fine = time * fine
let t_fine = vecmax(late_fine) * 1e6
let okhigh = v(ok) gt 1.485
let late_ok = time * (1 - okhigh)
let t_ok = vecmax(late_ok) * 1e6
let okfinal = v(ok)[length(v(ok)) - 1]
let xfinal = v(x)[length(v(x)) - 1]
echo "vref_final_v = $&vfinal"
echo "settle_us = $&t_settle"
echo "settle_fine_us = $&t_fine"
echo "bias_ok_us = $&t_ok"
echo "bias_ok_final_v = $&okfinal"
echo "x_final_v = $&xfinal"
wrdata start.txt v(ref) v(x) v(ok) v(xstart.sense) v(xstart.gate) v(xamp.pf)
rusage totaltime
.endc
.end
