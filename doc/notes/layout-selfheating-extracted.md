# Core layout: extracted operating point stalls in gmin stepping

## Symptom

With signoff's own extraction of the core, the core_vref bench went into dynamic gmin stepping at every corner and printed "The temperature limiting function received NaN". Typical and slow finished in about 25 s (2.357 V and 2.370 V), but the fast corner was still stepping after 3 CPU minutes and was stopped. A netlist with selft=0 on every bipolar converged at fast in 14 s, yet stepped for over 3 CPU minutes at typical.

## Cause

Two things differ from the schematic. An extracted device line carries only what the layout holds, so all 720 bipolars came back with the model's default selft=1 and a thermal node each. And the 118 shorted dummies (104 bipolars, 12 rppd strips and 2 PMOS) are simulated: each has every terminal on one net but keeps its inner nodes, which have almost no conductance to the rest of the circuit. Removing the dummies alone brought the typical operating point down to 1.9 s with no gmin stepping.

## Fix

The configuration signs off on the netlist that `make pex` writes (`extracted` in signoff/core.toml). It is Magic's flat extraction with capacitance, mended as for LVS. The shorted dummies are dropped, which is exact because they carry no current (their wiring capacitance stays). Each npn13G2 gets selft=0 as in the schematic, and each MOS pre_layout=0 as in signoff's own extraction. The core_vref bench then converges at typical in 13 s with no gmin stepping, at 2.357 V.
