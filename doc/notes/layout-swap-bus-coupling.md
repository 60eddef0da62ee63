# Layout: swap_h coupled into the load node lb

## Symptom

cal_settle on the extracted core read the held difference VREF_A - VREF_B 1.4 mV below its DC value in each of its three rounds at typical, where the schematic gave +0.2 mV. In the whole-circuit start-up the final code came out one below the DC search, and with the earlier 5 pF Miller cap one or two above it.

## Cause

The Metal4 bus of swap_h lay next to the bus of lb across the whole core, 23.6 fF of coupling. Every other control bus sees about 1.5 fF to la, lb or x. A swap drives swap_h through 3.3 V, so some 78 fC lands on lb, which at that moment changes from the output to the diode node or back. The kick has the sign of the edge, so it adds to the held difference instead of cancelling between the holds, and the local loop carries it for many microseconds.

## Fix

The bus order in layout/brr_core.tcl now puts t0b to t3b between lb and swap_h, and t4b on the other side of swap_hb. The trim lines are static during a search and driven by their shifters, so they act as shields. The largest remaining coupling from a swap bus to a core net is 1.6 fF (swap_h to la, inside the switches). cal_settle on the extracted core now gives settle errors of +0.04, -0.15 and +0.05 mV at typical.
