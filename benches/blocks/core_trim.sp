trim code and swap of the self-biased loop
vdd vdd 0 {vdd}
vt0 t0 0 {vdd * 0}
vt0b t0b 0 {vdd * 1}
vt1 t1 0 {vdd * 0}
vt1b t1b 0 {vdd * 1}
vt2 t2 0 {vdd * 0}
vt2b t2b 0 {vdd * 1}
vt3 t3 0 {vdd * 0}
vt3b t3b 0 {vdd * 1}
vt4 t4 0 {vdd * 0}
vt4b t4b 0 {vdd * 1}
vt5 t5 0 {vdd * 1}
vt5b t5b 0 {vdd * 0}
vsw sw 0 0
vswb swb 0 {vdd}
xcore ref ref 0 is x lg la lb sw swb t0b t1b t2b t3b t4b t5b brr_core
xamp vdd 0 is ref brr_current_amp
xstart vdd 0 ref x ok brr_startup
cl ref 0 {cload}
.control
op
let high = v(vdd)
set vh = "$&high"
let v32 = v(ref)
set code32 = "$&v32"
echo "vref_code32_v = $&v32"

* swap high
alter vsw dc = $vh
alter vswb dc = 0
op
let dswap = (v(ref) - $code32) * 1e6
echo "swap_shift_uv = $&dswap"
alter vsw dc = 0
alter vswb dc = $vh

* code 0
alter vt0 dc = 0
alter vt0b dc = $vh
alter vt1 dc = 0
alter vt1b dc = $vh
alter vt2 dc = 0
alter vt2b dc = $vh
alter vt3 dc = 0
alter vt3b dc = $vh
alter vt4 dc = 0
alter vt4b dc = $vh
alter vt5 dc = 0
alter vt5b dc = $vh
op
let vcode = v(ref)
set code0 = "$&vcode"
echo "vref_code0_v = $&vcode"

* code 1
alter vt0 dc = $vh
alter vt0b dc = 0
alter vt1 dc = 0
alter vt1b dc = $vh
alter vt2 dc = 0
alter vt2b dc = $vh
alter vt3 dc = 0
alter vt3b dc = $vh
alter vt4 dc = 0
alter vt4b dc = $vh
alter vt5 dc = 0
alter vt5b dc = $vh
op
let vcode = v(ref)
set code1 = "$&vcode"
echo "vref_code1_v = $&vcode"

* code 31
alter vt0 dc = $vh
alter vt0b dc = 0
alter vt1 dc = $vh
alter vt1b dc = 0
alter vt2 dc = $vh
alter vt2b dc = 0
alter vt3 dc = $vh
alter vt3b dc = 0
alter vt4 dc = $vh
alter vt4b dc = 0
alter vt5 dc = 0
alter vt5b dc = $vh
op
let vcode = v(ref)
set code31 = "$&vcode"
echo "vref_code31_v = $&vcode"

* code 32
alter vt0 dc = 0
alter vt0b dc = $vh
alter vt1 dc = 0
alter vt1b dc = $vh
alter vt2 dc = 0
alter vt2b dc = $vh
alter vt3 dc = 0
alter vt3b dc = $vh
alter vt4 dc = 0
alter vt4b dc = $vh
alter vt5 dc = $vh
alter vt5b dc = 0
op
let vcode = v(ref)
set code32 = "$&vcode"
echo "vref_code32_v = $&vcode"

* code 33
alter vt0 dc = $vh
alter vt0b dc = 0
alter vt1 dc = 0
alter vt1b dc = $vh
alter vt2 dc = 0
alter vt2b dc = $vh
alter vt3 dc = 0
alter vt3b dc = $vh
alter vt4 dc = 0
alter vt4b dc = $vh
alter vt5 dc = $vh
alter vt5b dc = 0
op
let vcode = v(ref)
set code33 = "$&vcode"
echo "vref_code33_v = $&vcode"

* code 62
alter vt0 dc = 0
alter vt0b dc = $vh
alter vt1 dc = $vh
alter vt1b dc = 0
alter vt2 dc = $vh
alter vt2b dc = 0
alter vt3 dc = $vh
alter vt3b dc = 0
alter vt4 dc = $vh
alter vt4b dc = 0
alter vt5 dc = $vh
alter vt5b dc = 0
op
let vcode = v(ref)
set code62 = "$&vcode"
echo "vref_code62_v = $&vcode"

* code 63
alter vt0 dc = $vh
alter vt0b dc = 0
alter vt1 dc = $vh
alter vt1b dc = 0
alter vt2 dc = $vh
alter vt2b dc = 0
alter vt3 dc = $vh
alter vt3b dc = 0
alter vt4 dc = $vh
alter vt4b dc = 0
alter vt5 dc = $vh
alter vt5b dc = 0
op
let vcode = v(ref)
set code63 = "$&vcode"
echo "vref_code63_v = $&vcode"

let step_lsb = ($code1 - $code0) * 1000
let step_msb = ($code32 - $code31) * 1000
let step_mid = ($code33 - $code32) * 1000
let step_top = ($code63 - $code62) * 1000
let span = ($code63 - $code0) * 1000
echo "step_0_1_mv = $&step_lsb"
echo "step_31_32_mv = $&step_msb"
echo "step_32_33_mv = $&step_mid"
echo "step_62_63_mv = $&step_top"
echo "span_0_63_mv = $&span"
.endc
.end
