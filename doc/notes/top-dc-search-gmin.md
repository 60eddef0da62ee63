# DC offset search: every step fell back to gmin stepping

## Symptom

The mc, tempco and headroom benches ran the offset search as eleven `op` runs, changing the control sources with `alter` in between. Every one of them fell back to dynamic gmin stepping, 150 to 200 s a seed at the slow corner, and mc alone took most of the CI time.

## Cause

An `op` after `alter` solves afresh from the nodeset. It does not start from the last operating point. We first put the whole search into one DC sweep of a step source, decoded into swap and the DAC bits by B sources, so that each point starts from the last. Two more faults showed up there.

- The first decoder took floor() of a node that Newton solves. A few microvolts off an integer during the iterations flipped a bit, Newton chattered, and at the slow corner and 110 C even the first point landed on a wrong solution (VREF of 2.04 V).
- Each point where a level shifter flips is a jump of a bistable latch, which Newton cannot follow from the last point. With the bits Gray coded, so that one shifter flips at a time, about one DAC step in three at 110 C still fell back to gmin stepping, and a seed took 50 to 100 s.

## Fix

The DC benches now instance brr_reference, the reference without its level shifters, and drive the shifted 3.3 V nets from benches/brr_search_drive.spice at vss or vdd behind 1 kohm. At DC a shifter output sits exactly at a rail, so the operating point is the same: mc at typical gives 2.3598 V at code 15 on both. The step is Gray coded and every floor() is taken half a step from its edge. Only the first point of a seed still uses gmin stepping (about 5 s at slow), and a whole seed takes about 10 s at the slow corner, 0 or 110 C. A full nodeset taken from a typical op did not help that first point (12 s against 5 s).
