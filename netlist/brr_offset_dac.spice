* brr_offset_dac: five binary PMOS fingers steered between the load pair halves

.subckt brr_offset_dac vref lg la lb d0 d1 d2 d3 d4 d0b d1b d2b d3b d4b vss

* One code step moves one LSB from one half to the other, so it shifts the A-B
* current by two LSB. Two LSB must stay under half the pair's sigma (0.28% of Is at
* the fast corner), so the LSB is about 0.06% of Is and 31 LSB a side still span
* about ten sigma.
* Every finger is a single long device with 0.3u gate fingers. A stack of shorter
* devices stalls the operating point on its nanoampere inner nodes. Bits 0 to 2
* halve the length and bits 2 to 4 double the gate fingers at 160u, which keeps
* the gate area on lg near 620 um2, well under the 15 pF that cost the local
* loop its phase margin.

* bit 0, 1 LSB
xmf0 f0 lg vref vref sg13_hv_pmos w=0.3u l=740u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u

* bit 1, 2 LSB
xmf1 f1 lg vref vref sg13_hv_pmos w=0.3u l=370u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u

* bit 2, 4 LSB
xmf2 f2 lg vref vref sg13_hv_pmos w=0.3u l=185u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u

* bit 3, 8 LSB
xmf3 f3 lg vref vref sg13_hv_pmos w=0.6u l=185u ng=2 as=0.18p ad=0.18p ps=1.8u pd=1.8u

* bit 4, 16 LSB
xmf4 f4 lg vref vref sg13_hv_pmos w=1.2u l=185u ng=4 as=0.36p ad=0.36p ps=3u pd=3u

* steering, to la when dN is high
* NMOS 1u/0.5u: la and lb sit near 1.4 V, where an NMOS gated at vdd keeps about
* 0.5 V of overdrive. A PMOS in the vref well would sit near threshold there.
* la and lb each carry five switch drains, so their junction leakage is the same.
xmsa0 la d0 f0 vss sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmsb0 lb d0b f0 vss sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmsa1 la d1 f1 vss sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmsb1 lb d1b f1 vss sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmsa2 la d2 f2 vss sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmsb2 lb d2b f2 vss sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmsa3 la d3 f3 vss sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmsb3 lb d3b f3 vss sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmsa4 la d4 f4 vss sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmsb4 lb d4b f4 vss sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* finger node caps
* With about 1 fF of their own, the nanoampere finger nodes fold over within
* nanoseconds as the rail falls, and the transient stalled there. 10 fF moves the
* null by under 0.1 mV (doc/notes/transient-stall-power-edges.md).
xcf0 f0 vss cap_cmim w=2.6u l=2.6u
xcf1 f1 vss cap_cmim w=2.6u l=2.6u
xcf2 f2 vss cap_cmim w=2.6u l=2.6u
xcf3 f3 vss cap_cmim w=2.6u l=2.6u
xcf4 f4 vss cap_cmim w=2.6u l=2.6u

.ends brr_offset_dac
