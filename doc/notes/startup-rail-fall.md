# Start-up: bias_ok late on a falling rail

## Symptom

On a rail falling from 3.3 V to 0 V in 10 us (three blocks alone, typical), VREF left its 1.45% band at 4.6 us after the fall began, while bias_ok_h crossed vdd_logic/2 only 5.6 us later. With brr_cal's two-flop synchroniser ready would have stayed high for about 8 us with VREF far out of its band. An earlier whole-circuit run showed the same, with ready high for more than 10 us.

## Cause

There were two causes. MX keeps conducting for about 1 us after VREF has left its band, because x follows vref down through the Miller cap, so the replica cannot see the drop in time. And the 0.2 pF cap from vdd to sense, which makes sense follow a rising rail, pulls sense down on a falling one. Sense then never rises, and bias_ok_h only falls with the rail itself, once vdd drops below about 0.6 V.

## Fix

The start-up has a headroom detector. A weak PMOS diode from vdd and a strong PMOS from vref carry the same sink current, so the node head rises once vdd comes within 0.29 to 0.36 V of vref (core_handover, all corners). The output stage is a NOR of sense and head. The output mirror keeps its current down to about 0.1 V of headroom, so bias_ok_h now falls 0.1 to 0.2 us before VREF leaves its band (core_railoff). In the whole-circuit rail-off run (benches/railoff.sp) ready falls 2.2 to 2.8 us after VREF leaves its band at the three corners, most of it the two-flop synchroniser.

Note that bias_ok_h now rises only once vdd is 0.3 V above vref, at 2.66 to 2.71 V on a slow rail and about 9.3 to 10 us into a 10 us ramp to 2.97 V.
