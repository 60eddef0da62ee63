slow supply ramp and brown-out of the self-biased loop
.param vend = {min(vdd, 2.97)}
vdd vdd 0 pwl(0 0 1m {vend} 1.1m {vend} 1.105m 2.0 1.125m 2.0 1.13m {vend})
vlo lo 0 0
rhi vdd hi 1k
xcore ref ref 0 is x lg la lb lo hi hi hi hi hi hi lo brr_core
xamp vdd 0 is ref brr_current_amp
xstart vdd 0 ref x ok brr_startup
cl ref 0 {cload}
.control
set num_threads=1
tran 100n 1.2m 0 0.2u
meas tran vref_ramp_end_v find v(ref) at=1.1m
meas tran bias_ok_dip_v min v(ok) from=1.105m to=1.13m
meas tran vref_end_v find v(ref) at=1.2m
let vfinal = v(ref)[length(v(ref)) - 1]
let tol = 0.005 * vfinal
let after = time gt 1.13m
let bad = (abs(v(ref) - vfinal) gt tol) * after
let late = time * bad
let t_rec = (vecmax(late) - 1.13m) * 1e6
echo "recover_us = $&t_rec"
let okhigh = v(ok) gt 1.485
let late_ok = time * (1 - okhigh) * after
let t_ok = (vecmax(late_ok) - 1.13m) * 1e6
echo "bias_ok_recover_us = $&t_ok"
wrdata ramp.txt v(ref) v(x) v(ok) v(vdd)
.endc
.end
