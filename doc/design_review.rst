Design review
=============

The plan was reviewed before design work by reading and arithmetic on the kit's model cards.
Each finding below names the case that fails, its severity, what the design does about it,
and the test or run that covers it. A second reading of the plan added findings 11 to 13, and a review
of the first circuit, read from its netlists, benches and waveforms, added findings 14 to 18. Findings 19
to 23 concern the second phase of the plan and are entered with the work they cover. A review of the
built specification on the extracted core added findings 24 to 28, and a review of the repaired circuit
findings 31 to 36. Findings 31 to 33 are entered with the calibration work that covers them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - A PTAT gain of 21 on 2 VBE leaves npn13G2 about 1 mV/K off its zero-TC point
       (350 to 510 ppm/C box), and the zero-TC gain of 14.5 gives only 2.09 V.
     - blocker
     - Q5 is a VBE multiplier (Ra/Rb near 0.3), which moves zero TC to about 2.40 V at a PTAT gain near 16.6.
     - rows tempco and main_typical
   * - 2
     - At 110 C and the slow corner the pair with 36 instances a cell gives 0.52% sigma, and the slow shift is
       0.57 to 0.7%, so 38 of 40 pass only with probability 0.6 to 0.8.
     - major
     - 64 instances a cell (512 in Q1, 64 in Q2), shift budgeted at 0.7%.
     - row mismatch_yield (40 of 40 at 0 C and 39 of 40 at 110 C); spread_budget with 40 seeds of the pair
       alone at slow gives 4.86 mV at 0 C and 6.83 mV at 110 C (doc/block_results.md)
   * - 3
     - An injector that stops near 2.1 V leaves the loop stalled with bias_ok high.
     - blocker
     - The injector, and bias_ok low, stay until a replica of MX conducts. bias_ok falls whenever MX cuts off.
     - rows startup and slow_ramp_start; the core_ramp block bench (1 ms ramp and a dip to 2.0 V); the
       core_handover sweep at every corner (bias_ok_h rises only with MX at 0.58 Is or more)
   * - 4
     - At fast and 110 C, x is only one VGS while the tail rises to 0.45 V, so Q1 has 0 to 0.1 V of VCE.
     - major
     - A diode-connected NMOS in the source of MX lifts x by about 0.5 V.
     - row npn_vce; Q1's least VCE printed by the headroom bench
   * - 5
     - With 10 pF on vref and about 10 Mohm on x, both poles sit below a 0.5 MHz crossover.
     - major
     - Miller MIM cap from x to vref.
     - rows stability_local and line_regulation
   * - 6
     - Kickback onto vref (10 pF) against a 2 pF hold cap gives an 8-code error.
     - major
     - Both positions are held on matched MIM caps with identical PMOS switches and compared held against held.
     - rows main_typical and main_corners; the cmp_offset and cmp_kickback block benches
   * - 7
     - With a two-flop synchroniser the next trial code was set one edge too early, so each bit took the previous decision.
     - major
     - The bit is decided on the second edge after the strobe.
     - the controller's Icarus test; row startup
   * - 8
     - With four instances in Q3 and Q4 one seed in eight ends with under 0.3 Is in MX.
     - major
     - 16 instances each in Q3 and Q4, K = 5.7.
     - rows stability_global, current_amp_gain and mismatch_yield; the gain bench with 40 seeds gives at least
       0.45 Is in MX at slow and 0.54 Is at fast, with K = 5.78
   * - 9
     - Trim bits at 1.08 V on switches whose sources sit at 0.65 to 0.9 V leave every segment in.
     - major
     - Six more up-shifters on the trim bits.
     - row nominal; the core_trim block bench (monotonic over every code, 2.08 mV a step at typical)
   * - 10
     - A trim search by alterparam and reset re-expands several hundred bipolar subcircuits at each step.
     - major
     - The search changes control sources with alter, with no reset between steps.
     - the mc bench; two runs of the same two seeds at slow and 110 C gave the same code and VREF
       (`signoff sim --out build/repeatN signoff/broadrailref.toml mc --corner slow --samples 2 --at temp=110`
       twice on commit e254b9e: codes 13 and 13, VREF 2.37703 and 2.36481 V in both)
   * - 11
     - No transistor run checks that the real comparator, DAC and controller null an offset, so reversed
       comparator inputs would pass every row.
     - major
     - The offset_null bench plants load offsets of both signs in copies of the core and compares brr_cal's
       final code in the whole circuit with the DC search on the same copy.
     - row offset_null, met at 1 step after a fourth attempt (doc/notes/cal-offset-null-gap.md)
   * - 12
     - With a single down-shifting inverter, bias_ok reads high when the rail is off, and ready follows.
     - major
     - bias_ok is active high on the 3.3 V side, driven low by the start-up's output inverter, and passes two
       inverters on vdd_logic.
     - the shift_down block bench with vdd at 0 V; rows railoff_ready_delay, railoff_ready_low and
       railoff_code (benches/railoff.sp, every corner)
   * - 13
     - Each hold switch opens on the same edge as the swap change or the strobe that disturbs its sample.
     - major
     - One idle cycle after each track phase, so a round is 20 cycles and ready comes by about 183 us.
       Both track switches also stay closed while the controller waits, so the hold caps follow VREF and the
       first sample draws no charge from it.
     - the controller's Icarus test; row startup
   * - 14
     - One DAC step moved VREF_A - VREF_B by about 12 mV, 2.6 sigma of the load pair, so the search removed only
       the DAC's own half step: VREF sigma was 6.55 mV before and 6.59 mV after calibration at 0 C.
     - major
     - LSB of 0.065% of Is, a step of 1.24 mV (0.36 pair sigma) with a range of 11 sigma
       (doc/notes/dac-step-size.md). The comparator's preamplifier is auto-zeroed while both holds track
       position A, so its offset sigma is 0.049 mV and its budget closes (doc/notes/cmp-offset-autozero.md).
     - row swap_residual (sigma after calibration at most half the sigma at code 16); row offset_null;
       the dac_transfer, dac_pair_sigma, cmp_noise and cal_settle block benches
   * - 15
     - VREF still moved 2.5 mV/us as hold A opened in round 3.
     - major
     - The swap buses of the drawn core sit between static trim buses, which removed a 23.6 fF coupling
       from swap_h into lb (doc/notes/layout-swap-bus-coupling.md), and the Miller cap is 1.7 pF, which
       triples the local loop's crossover (doc/notes/core-miller-settling.md). Each position tracks
       9 cycles and round 1 waits 40.
     - the slope figures of the startup bench; row offset_null; the cal_settle block bench on the
       extracted core
   * - 16
     - CI cost 413 CPU-minutes, because every op of the DC search fell back to gmin stepping and every
       start-up transient took 34,000 steps.
     - major
     - The DC search is one sweep with the level-shifted nets driven from the bench
       (doc/notes/top-dc-search-gmin.md), and the clock of the start-up transient is a sine into the
       controller's bridge (doc/notes/top-startup-clock-steps.md).
     - the CPU time of each bench, printed by the clean-clone CI run (README)
   * - 17
     - K was 7.43, outside the specification's 5 to 6.
     - major
     - K = 5.71 by design behind a 0.6 Mohm gate filter, with the injector fading over about 40 us
       (doc/notes/amp-gain-filter.md).
     - rows current_amp_gain, stability_local and stability_global at every corner
   * - 18
     - The start-up bench included the stdcell netlist by an absolute path of one machine.
     - minor
     - Every deck includes kit files through $PDK_ROOT, and CI stops when PDK_ROOT is not set.
     - a search of the project for absolute paths before each landing
   * - 24
     - VREF ran past its final value while the start-up handed over, by 15.9% at typical (2.73 V at 11 us),
       6.4 to 9.0% at 2.97 V, and by 23% when the rail came back from 20 us at 2.0 V.
     - major
     - The amplifier drove x down to 0.3 V while VREF was low, and the injector pushed VREF up with the
       rail. x now has a floor just under the point where MX conducts, raised by 0.4 uA of hysteresis on
       the sense node until bias_ok_h rises, and the injector has 54 kohm of rppd in its source
       (doc/notes/startup-overshoot-handover.md).
     - rows overshoot and overshoot_low_rail (startup bench, every corner, 0 and 110 C at 2.97 V) and
       railoff_overshoot (second ramp of the railoff bench), at most 5%; the top_ramp block bench for the
       dip to 2.0 V, which is not a row
   * - 25
     - With a 1.25 MHz clock the first round read +4.43 mV against -0.63 mV from the DC search, a planted
       offset with DC code 13 ended at 16, and at 110 C VREF still moved 0.7 to 1.3 mV/us when a hold opened.
     - major
     - The first round was taken while VREF still came back from the overshoot and followed the
       injector's fade. With the start-up of finding 24 and a fade that ends about 30 us after bias_ok,
       VREF is within a few millivolts of its value by the end of the wait
       (doc/notes/cal-fast-clock-margin.md). The wait and the tracks are unchanged.
     - row offset_null_fast_clock (five planted offsets at 1.25 MHz, one of them 4 codes from mid-scale,
       where the failure shows); the slope figures of the startup bench
   * - 26
     - The DC and AC rows were judged with both holds tracking, 4.4 pF more on vref than after ready.
     - minor
     - The stability, psrr, line, tempco, headroom and gain benches run the offset search and take their
       figures with both holds open, swap low and the final code, with 10 Gohm keepers on the open nodes
       so that the operating point converges at every corner (doc/notes/bench-after-ready-state.md).
     - rows stability_local, stability_global, psrr_10hz, psrr_1mhz, line_regulation, tempco, npn_vce
       and current_amp_gain; psrr_worst_db printed by the psrr bench
   * - 27
     - Magic's full rules reported 1711 errors, counted nowhere by place, while the README and datasheet
       named only the kit's deck.
     - minor
     - `make layout` sorts every Magic error by place. All of them lie inside the kit's npn13G2 cell and
       the MIM generator's cell and are errors of those cells alone, which the kit's deck exempts, and the
       core's own drawing has none. The step fails on any error in the own drawing
       (doc/notes/layout-magic-drc-by-place.md).
     - make layout; tests/layout/test_magic_drc_places.py
   * - 28
     - An offset beyond the DAC's range ends at code 0 or 31 with ready raised as usual and nothing to
       show it.
     - minor
     - Stated in the datasheet. A status output of brr_cal at the end codes comes with the next change to
       the controller.
     - the calbench cases past both ends of the range (past_top, past_bottom, far_past_top and
       far_past_bottom in tests/cases/calbench.txt), which end at 31 and 0
   * - 34
     - A dip of the rail to 2.0 V for 20 us with 2 us edges, after ready, takes VREF 5.8% over at typical
       and 9.2% at fast (3.63 V, 110 C) on the return, while ready is low. The LDOs fed by VREF would follow.
     - minor
     - Not fixed. The injector is fully on when the rail comes back and carries VREF up with the rail's
       edge. A 3x injector source resistor brings the fast corner to 4.4% but makes ready 213 us late at
       slow, 2.97 V and 110 C, and three other changes to the injector's gate missed at fast
       (doc/notes/startup-dip-return.md). The row stands in signoff/pending with its figures.
     - row dip_overshoot (bench dip, every corner): 5.82% typical, 3.53% slow, 9.20% fast
   * - 35
     - Another draw of 40 seeds at slow and 2.97 V has its worst error at 110 C 0.044% inside the band, with
       all 80 errors positive (the slow corner's own shift).
     - major
     - The leakage balance of finding 21 comes with the temperature work. Until then the mean and sigma of
       the error are printed at both temperatures.
     - row mismatch_yield; stretch rows error_mean and error_sigma on the same runs
   * - 36
     - CI is over its budget: the clean-clone CI of e00d459 took 164 CPU-minutes and 30.5 minutes on 8 cores,
       and another host of the project needs about 240.
     - major
     - The MSB-finger fault is aimed at the short row model_dac_line instead of the 24 seeds of model_code.
       The transients end once their figures are taken, the DC benches run on KLU, and the model's fit run
       starts two analyses a seed in place of three. The first point of every DC sweep at slow still falls
       back to gmin stepping, from the kit's npn13G2 (doc/notes/sim-dc-first-point-gmin.md), and a digital
       clock that would lift the transients' 100 ns step limit breaks the Icarus co-simulation
       (doc/notes/bench-digital-clock.md). The clean-clone CI of f62515b took 161.4
       CPU-minutes and 26 min 15 s on 8 cores, against 205.3 CPU-minutes and 36 min 48 s for a6df8ca on the
       same machine, so 78.6% where the budget asks for 60%. A second run of the same benches took 182.2
       CPU-minutes (88.8%). Not met.
     - the CPU time of the clean-clone CI against a6df8ca's on the same machine, in the README
   * - 37
     - No largest vref load or supply order was stated, and the power-up overshoot line covered
       3.63 V at 0 C, far past 5%.
     - minor
     - Both are stated and the line narrowed.
     - datasheet, Operating conditions and Calibration sequence

Changes to the plan
-------------------

These figures of the plan moved during the design, and each still needs the same review as the plan.

* K is back at 5.71 (k1 = 2, k2 = 20/7). The output mirror's gates sit behind a 0.6 Mohm rppd filter,
  because at K = 5.7 with 0.3 Mohm the global loop peaked at -5.4 dB and at first the local loop kept only
  8 degrees (doc/notes/core-global-loop-coupling.md, amp-gain-filter.md). MX carries about 0.73 Is and the
  rail current of the reference alone is about 10.4 uA at typical. The start-up settles more slowly, in 45 to 64 us.
* bias_ok_h is the NOR of the replica's sense node and a headroom detector that trips when the rail
  comes within about 0.3 V of VREF, so ready falls within 3 us of VREF leaving its band when the rail
  goes off (doc/notes/startup-rail-fall.md).
* The DC testbenches drive the level-shifted calibration nets of brr_reference from the bench, because
  a shifter flipping in a DC sweep stalls Newton. The trim code still passes the real trim shifters.
* brr_cal waits 40 cycles and tracks 9 cycles a position, and ready comes at 171 to 184 us.
* The Miller cap is 1.7 pF in place of about 5 pF. The local loop crosses over at 73 to 106 kHz with
  60 to 67 degrees of margin on the schematic, where 5 pF gave 35 kHz and a 4.5 us tail after every swap.
* The comparator has a preamplifier between the holds and the StrongARM, auto-zeroed while hold B tracks
  position A together with hold A. It draws 6.0 uA at typical (4.7 to 7.6 uA over the corners), so the
  rail current after ready is about 16.5 uA at typical, within the plan's 25 uA. The holds are 2.2 pF each,
  and a third cap of that size stands on vref during track B, so vref carries two caps in both positions
  (doc/notes/cmp-hold-load-balance.md).
* The drawn core is judged from the project's own extracted netlist (`make pex`): Magic's C-only
  extraction with the 118 shorted dummies dropped, selft=0 on every npn13G2 as in the schematic, and each
  MOS given its own drawn diffusion in place of the whole net's that Magic lumps onto one device
  (doc/notes/layout-selfheating-extracted.md, layout-mos-diffusion-lumping.md).
* VREF sits near 2.36 V, which is where the kit's model puts the zero-TC point with Ra/Rb = 0.3.
  Reaching 2.40 V would take Ra/Rb near 0.34 and 40 mV less headroom for the current amplifier at 2.97 V.
* Both track switches stay closed while the controller waits, so the hold caps follow VREF. Left open, the
  first sample of each cap drew about 3 pC from VREF, some 0.3 V on 10 pF.
