broadrailref model: DC runs of the reference, its own offset search and the fit points
.include header.spice
.include cells.spice

.include @ROOT@/benches/brr_dc_reference.spice

* The rail is the run's own through the search, then 2.97, 3.30 and 3.63 V at steps
* 64 to 66 of the same sweep, where the drive holds code 16 with swap low.
Bvdd vdd 0 v = v(xdrive.step) < 63.5 ? {vdd} : 2.97 + 0.33*(v(xdrive.step) - 64)

* KLU takes about a quarter off the operating point and the sweep on this size.
.options klu

.control
set search_end = 66
.endc
.include @ROOT@/benches/brr_search.spice

* The search above walks every DAC code in both positions at the run's corner, and
* then the rail. The fit takes from it codes 0, 16 and 31 and the three rails, and
* from a second sweep two more temperatures.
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

* the rail at the run's temperature, code 16 with swap low
foreach point 64 65 66
  let a = v(vref)[$point]
  echo "fit rail $point $&a"
end

* two more temperatures at the run's rail, code 16 with swap low
* A new analysis starts afresh, and its first point falls back to gmin stepping on
* most corners, so the temperatures are one sweep, each point starting from the last.
alter v.xdrive.vstep dc = 63
dc temp @TEMPS@
let across_r1 = v(xtop.xcore.b2) - v(xtop.xcore.b1)
let resistors = v(xtop.xcore.e5) - v(xtop.xcore.n4)
let vbe = v(xtop.xcore.n4)
let vout = v(vref)
foreach point 2 4
  let a = vout[$point]
  let b = across_r1[$point]
  let c = vbe[$point]
  let d = resistors[$point]
  echo "fit temp $point $&a $&b $&c $&d"
end
.endc
.end
