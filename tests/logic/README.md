# brr_cal tests

Run `make logic` from the project root, or `make -C tests/logic bench` (or `reset`, `calbench`, `synth`) for one of the calibration testbench, the reset test, the calibration bench around the model and the Yosys check for latches. The two testbenches end with a line `N passed, N failed` and exit non-zero on a failure. The d_cosim model of the controller is built by `make rtl` into build/rtl/brr_cal_cosim.vvp.

## Calibration bench

calbench.sv connects brr_cal to brr_model the way the controller meets the transistors. The 1 MHz clock runs from a real reset, the rail ramps into the model as a real, and bias_ok, decision, swap, the two tracks, the strobe and the DAC code pass straight between the two. calbench.py compiles and runs it once for each case of tests/cases/calbench.txt and prints one line for each failed case, naming the case and the checks it failed, followed by the two figures that signoff judges:

```
failures = 0
cases = 61
```

A case file that cannot be parsed, a compile error, a run that prints no summary or one past its time-out stops the script with a non-zero exit and no figures. The logs are kept in build/logic/calbench/, one per case, with the expected code and the times of bias_ok, rst_n and ready. `python3 calbench.py ../cases/calbench.txt ../../build/logic/calbench --case dip_round3` runs a single case.

### Expected codes

Each case works out its own code from the model's equation. For every trial code of the successive approximation we take VREF_A - VREF_B from the instance's parameters, subtract the comparator offset, and keep the bit when the rest is positive. Offsets are written in DAC codes. The bench converts them with the model's own DAC slopes and its gain from R1 to VREF, which model_defaults.sv reads from brr_model before the cases are compiled, so a case keeps its meaning when the fitted defaults change. For example, `offset=5.4` puts the null at code 21.4 and the search ends at 21, whatever the slopes are.

The holds also see the tail of the start-up envelope and, on a slow ramp, the rail still rising between the two samples. Both are far below 0.05 code, so a case whose trial codes come closer than that to the null fails as undecidable rather than passing by chance.

### Keys

A case is a name followed by key=value pairs. Cycles are counted from the first edge that samples bias_ok high, so edges 1 and 2 fill the synchroniser, the wait runs to edge 43, round n takes edges 22n + 22 to 22n + 43, the final wait takes edges 154 to 161 and ready rises on edge 161.

| Key | Meaning | Default |
|---|---|---|
| offset | load-pair offset in DAC codes, the null sits at 16 + offset | required |
| cmp | comparator offset in DAC codes at trim 32 | 0 |
| trim | trim code | 32 |
| vdd | rail after the ramp (V) | 3.3 |
| ramp | rail ramp from 0 V (us) | 10 |
| decision | high or low, forced on the net from the model to the controller | the model's |
| dip | cycle at which the rail starts to fall below the release level | none |
| dip_us | time the rail stays at the bottom of the dip (us) | 5 |
| dip_vdd | rail at the bottom of the dip (V) | 1.5 |
| reset | cycle at which rst_n is pulled low, 240 ns after its edge | none |
| reset_us | length of that reset pulse (us) | 2 |
| deadline | time from the start of the ramp by which ready must rise (us) | none |

The rail falls to dip_vdd over 1 us and returns over 1 us. With `dip=52` the model drops bias_ok just before edge 53, and the controller is idle after edge 55, in the second half of the first round.

### Checks

| Check | Condition |
|---|---|
| reset | ready low, swap low, both tracks high, strobe low and DAC 16 within 5 ns of rst_n falling and at every edge in reset |
| unknown | no output is unknown after reset |
| idle | the reset values after every edge from the second one after bias_ok is sampled low |
| ready | low up to edge 160 of a calibration and high from edge 161, one rise for each calibration, high at the end |
| after ready | swap and strobe low, DAC at the expected code |
| strobe | both holds open, hold A taken with swap low and hold B with swap high at the same code, that code the expected trial, one cycle wide, five strobes before ready |
| start-up | ready within the deadline, where the case gives one |
| margin | every trial code at least 0.05 code from the null |

Note that ready may stay high for two edges after bias_ok falls, while the fall passes the synchroniser.
