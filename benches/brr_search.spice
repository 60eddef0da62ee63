* offset search of the DC testbenches, included after the circuit
* One DC sweep of the drive's step source visits every DAC code with swap low
* and high, and search_vref is then filled in the order 2 x code + swap. The
* successive approximation is read from it: a bit stays when VREF with load A as
* the diode is above VREF with load B. The final code is left on the drive, and
* search_index maps an entry back to its point of the sweep.
.control
* A deck may set search_end past 63 to sweep on beyond the search.
if $?search_end
else
  set search_end = 63
end
dc v.xdrive.vstep 0 $search_end 1
* A sweep that fails on its first point leaves empty vectors, and then the
* length below does not overwrite the zero.
let search_steps = 0
let search_steps = length(v(vref))
if search_steps < 64
  echo "Error: the offset search sweep stopped after $&search_steps of 64 points"
end

* undo the Gray code of the drive
let search_vref = vector(64)
let search_index = vector(64)
let point = 0
while point < 64
  let entry = 0
  let weight = 1
  while weight < 64
    let low = floor((point + 0.5)/weight) - 2*floor((point + 0.5)/(2*weight))
    let high = floor((point + 0.5)/(2*weight)) - 2*floor((point + 0.5)/(4*weight))
    let entry = entry + weight*abs(low - high)
    let weight = 2*weight
  end
  let search_vref[entry] = v(vref)[point]
  let search_index[entry] = point
  let point = point + 1
end

set code = 0
foreach weight 16 8 4 2 1
  let trial = $code + $weight
  let index_a = 2*trial
  let index_b = 2*trial + 1
  if search_vref[index_a] > search_vref[index_b]
    set code = "$&trial"
  end
end

let entry_final = 2*$code
let index_final = search_index[entry_final]
alter v.xdrive.vstep dc = $&index_final
.endc
