supply rejection of the self-biased loop into cload
vdd vdd 0 dc {vdd} ac 1
vlo lo 0 0
xcore ref ref 0 is x lg la lb lo vdd vdd vdd vdd vdd vdd lo brr_core
xamp vdd 0 is ref brr_current_amp
xstart vdd 0 ref x ok brr_startup
cl ref 0 {cload}
.control
ac dec 10 1 10meg
let rej = -db(v(ref))
meas ac psrr_1mhz_db find rej at=1e6
meas ac psrr_100khz_db find rej at=1e5
let worst = vecmin(rej)
echo "psrr_worst_db = $&worst"
alter vdd dc = 2.97
ac dec 10 1 10meg
let rej = -db(v(ref))
meas ac psrr_10hz_db find rej at=10
meas ac psrr_1khz_db find rej at=1e3
wrdata psrr.txt rej
.endc
.end
