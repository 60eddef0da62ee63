broadrailref model_dac: the model's DAC line against the transistors' DAC, no mismatch

* brr_model takes one step a code, fitted on codes 0, 16 and 31 (benches/model_fit.py).
* This deck walks all 32 codes in both load positions and prints, in steps of that
* line, the largest gap between it and the transistors' VREF_A - VREF_B.
.include benches/brr_dc_reference.spice

Vdd vdd 0 {vdd}

.include benches/brr_search.spice

* KLU takes about a quarter off the operating point and the sweep on this size.
.options klu

.control
if search_steps < 64
  quit 1
end

* VREF_A - VREF_B at each code, and the least-squares line through codes 0, 16 and 31
let difference = vector(32)
let index = 0
while index < 32
  let difference[index] = search_vref[2*index] - search_vref[2*index + 1]
  let index = index + 1
end
let mean_x = (0 + 16 + 31)/3
let mean_y = (difference[0] + difference[16] + difference[31])/3
let sxy = (0 - mean_x)*(difference[0] - mean_y) + (16 - mean_x)*(difference[16] - mean_y)
let sxy = sxy + (31 - mean_x)*(difference[31] - mean_y)
let sxx = (0 - mean_x)^2 + (16 - mean_x)^2 + (31 - mean_x)^2
let slope = sxy/sxx
let intercept = mean_y - slope*mean_x

let worst = 0
let index = 0
while index < 32
  let gap = abs(difference[index] - intercept - slope*index)/abs(slope)
  if gap > worst
    let worst = gap
  end
  let index = index + 1
end
let step_mv = 1000*abs(slope)
echo "step_mv = $&step_mv"
echo "dac_line_error_steps = $&worst"
.endc
.end
