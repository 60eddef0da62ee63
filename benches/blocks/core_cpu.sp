run time of the three blocks: one operating point and 100 us of settled transient
vdd vdd 0 {vdd}
vlo lo 0 0
rhi vdd hi 1k
xcore ref ref 0 is x lg la lb lo hi hi hi hi hi hi lo brr_core
xamp vdd 0 is ref brr_current_amp
xstart vdd 0 ref x ok brr_startup
cl ref 0 {cload}
.control
set num_threads=1
op
echo "op_vref_v = $&v(ref)"
tran 20n 100u
let vend = v(ref)[length(v(ref)) - 1]
echo "tran_vref_v = $&vend"
.endc
.end
