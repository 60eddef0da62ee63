spread_budget: VREF of the core loop with the offset DAC, mismatch on one group only
.include header.spice
.include @CELLS@

vdd vdd 0 {vdd}
vlo lo 0 0
vhi hi 0 {vdd}
xcore ref ref 0 is x lg la lb swap_h swap_hb hi hi hi hi hi lo brr_core
xdac ref lg lb la d0 d1 d2 d3 d4 d0b d1b d2b d3b d4b 0 brr_offset_dac
xamp vdd 0 is ref brr_current_amp
xstart vdd 0 ref x ok brr_startup
cl ref 0 {cload}

* search step, 2 x DAC code + swap, as in benches/brr_bench_drive.spice
* The DAC is wired as in brr_top, a high bit steering its finger to lb.
vstep step 0 32
bwhole whole 0 v = floor(v(step) + 0.5)
bswap swap_h 0 v = {vdd}*(v(whole) - 2*floor(v(whole)/2))
bswapb swap_hb 0 v = {vdd} - v(swap_h)
bd0 d0 0 v = {vdd}*(floor(v(whole)/2) - 2*floor(v(whole)/4))
bd1 d1 0 v = {vdd}*(floor(v(whole)/4) - 2*floor(v(whole)/8))
bd2 d2 0 v = {vdd}*(floor(v(whole)/8) - 2*floor(v(whole)/16))
bd3 d3 0 v = {vdd}*(floor(v(whole)/16) - 2*floor(v(whole)/32))
bd4 d4 0 v = {vdd}*(floor(v(whole)/32) - 2*floor(v(whole)/64))
bd0b d0b 0 v = {vdd} - v(d0)
bd1b d1b 0 v = {vdd} - v(d1)
bd2b d2b 0 v = {vdd} - v(d2)
bd3b d3b 0 v = {vdd} - v(d3)
bd4b d4b 0 v = {vdd} - v(d4)

.control
op
echo "vref_before_v = $&v(ref)"
if @SEARCH@ > 0
  dc vstep 0 63 1
  let table = v(ref)
  if length(table) < 64
    echo "Error: the search sweep stopped early"
  end
  let swap_mv = 1000*(table[32] - table[33])
  echo "swap_before_mv = $&swap_mv"
  set code = 0
  foreach weight 16 8 4 2 1
    let trial = $code + $weight
    let index_a = 2*trial
    let index_b = 2*trial + 1
    if table[index_a] > table[index_b]
      set code = "$&trial"
    end
  end
  let index_final = 2*$code
  let vafter = table[index_final]
  let swap_after = 1000*(vafter - table[index_final + 1])
  echo "vref_after_v = $&vafter"
  echo "swap_after_mv = $&swap_after"
  echo "code = $code"
end
.endc
.end
