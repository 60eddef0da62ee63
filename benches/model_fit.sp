broadrailref model: DC runs of the reference, its own offset search and the fit points
.include header.spice
.include cells.spice

.include @ROOT@/benches/brr_dc_reference.spice

Vdd vdd 0 {vdd}

.include @ROOT@/benches/brr_search.spice

* The search above walks every DAC code in both positions at the run's corner.
* The fit takes from it only codes 0, 16 and 31, and from a second sweep the
* rail at two more temperatures.
.control
if search_steps > 63
  let vref_final = search_vref[entry_final]
  echo "search code $code"
  echo "search vref $&vref_final"
end

* DAC codes 0, 16 and 31 in both positions
let across_r1 = v(xtop.xcore.b2) - v(xtop.xcore.b1)
foreach code 0 16 31
  let point_a = search_index[2*$code]
  let point_b = search_index[2*$code + 1]
  let vref_a = v(vref)[point_a]
  let vref_b = v(vref)[point_b]
  let across_a = across_r1[point_a]
  let across_b = across_r1[point_b]
  echo "fit dac $code $&vref_a $&across_a $&vref_b $&across_b"
end

* code 16 with swap low, and the bit 5 segment of Rtrim, 32 LSB, the only one in
* the chain at trim code 32
let point = search_index[32]
let vref_base = v(vref)[point]
let across = across_r1[point]
let vbe = v(xtop.xcore.n4)[point]
let resistors = v(xtop.xcore.e5)[point] - v(xtop.xcore.n4)[point]
let trim_segment = v(xtop.xcore.tr6)[point] - v(xtop.xcore.tr5)[point]
echo "fit base $&vref_base $&across $&vbe $&resistors"
echo "fit trim $&trim_segment $&across"

* rail at two more temperatures, code 16 with swap low
* Each new temperature starts afresh and costs a gmin stepping, so there are
* only two, with the rail swept inside each.
alter v.xdrive.vstep dc = 63
dc vdd 2.97 3.63 0.33 temp @TEMPS@
let across_r1 = v(xtop.xcore.b2) - v(xtop.xcore.b1)
let resistors = v(xtop.xcore.e5) - v(xtop.xcore.n4)
let vbe = v(xtop.xcore.n4)
let vout = v(vref)
let index = 0
while index < length(vout)
  let a = vout[index]
  let b = across_r1[index]
  let c = vbe[index]
  let d = resistors[index]
  echo "fit sweep $&index $&a $&b $&c $&d"
  let index = index + 1
end
.endc
.end
