* brr_comparator: held-VREF comparator with an auto-zeroed preamplifier

.subckt brr_comparator vdd vss vref track_a_h track_a_hb track_b_h track_b_hb strobe_h strobe_hb decision_h
* track_a_h, track_b_h and strobe_hb are not used inside

* hold A
* The dummy is half the switch with drain and source both on ha, so it takes back
* the channel charge and gate feedthrough that the switch leaves when it opens.
* Its gate is made here from track_a_hb with a slow fall, so it turns on only once
* the switch is off. Driven from track_a_h it would turn on first whenever the
* level shifter drops _h before it raises _hb, and take its charge from vref.
* switch 1u/0.5u: settles 2 pF in a few ns with little channel charge
xmsa ha track_a_hb vref vdd sg13_hv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* dummy, half the switch
xmda ha dummy_a ha vdd sg13_hv_pmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
* dummy driver, weak 0.5u/8u pull-down so that it trips high and falls late
xmga dummy_a track_a_hb vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmgb dummy_a track_a_hb vss vss sg13_hv_nmos w=0.5u l=8u as=0.15p ad=0.15p ps=1.6u pd=1.6u
* 36u x 36u MIM: about 2 pF, so two samples give 62 uV of kT/C noise at 27 C
xcha ha vss cap_cmim w=36u l=36u
* estimated wire load
cwa ha vss 20f

* hold B
* Hold B tracks in both phases, through a copy of the A switch while track_a is
* high and through its own switch while track_b is high. Both holds then open
* together on the same VREF at the end of track A, and the preamplifier stores
* its offset from that pair of samples. Hold A carries no copies of the B devices.
* They would hardly change its step, and their junctions would add to the leakage
* that ha collects over the 11 us it waits for the strobe.
xmsb hb track_b_hb vref vdd sg13_hv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb hb dummy_b hb vdd sg13_hv_pmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmgc dummy_b track_b_hb vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmgd dummy_b track_b_hb vss vss sg13_hv_nmos w=0.5u l=8u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmsb_a hb track_a_hb vref vdd sg13_hv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmdb_a hb dummy_ba hb vdd sg13_hv_pmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmge dummy_ba track_a_hb vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmgf dummy_ba track_a_hb vss vss sg13_hv_nmos w=0.5u l=8u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xchb hb vss cap_cmim w=36u l=36u
* estimated wire load
cwb hb vss 20f

* balance load
* While track_b is high a third cap of the same size stands on vref, so vref carries
* two hold caps in both positions and settles alike after each swap.
xmsl hl track_b_hb vref vdd sg13_hv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xchl hl vss cap_cmim w=36u l=36u

* preamplifier bias, 2 uA
* The top resistor matches a load, so cm sits at the output common mode of the
* preamplifier and the latch gates are reset there.
* rppd, 0.5u wide: 400 kohm in 20 segments
xrtop vdd cm vss rppd w=0.5u l=37u b=19
* 875 kohm sets 2 uA with about 1.75 V across it
xrbot cm bias vss rppd w=0.5u l=81u b=19
* diode 2u/4u, long for a steady mirror ratio
xmb bias bias vss vss sg13_hv_nmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* preamplifier, 2 uA a side
* tail, two copies of the diode: 4 uA
xmta tail_pre bias vss vss sg13_hv_nmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmtb tail_pre bias vss vss sg13_hv_nmos w=2u l=4u as=0.6p ad=0.6p ps=4.6u pd=4.6u
* pair, 4 x 10u/1u a side: near weak inversion at 2 uA for the most gain per volt
* of load drop. Its offset is stored, so it is not sized for matching.
xmpa1 da ha tail_pre vss sg13_hv_nmos w=10u l=1u as=3p ad=3p ps=20.6u pd=20.6u
xmpa2 da ha tail_pre vss sg13_hv_nmos w=10u l=1u as=3p ad=3p ps=20.6u pd=20.6u
xmpa3 da ha tail_pre vss sg13_hv_nmos w=10u l=1u as=3p ad=3p ps=20.6u pd=20.6u
xmpa4 da ha tail_pre vss sg13_hv_nmos w=10u l=1u as=3p ad=3p ps=20.6u pd=20.6u
xmpb1 db hb tail_pre vss sg13_hv_nmos w=10u l=1u as=3p ad=3p ps=20.6u pd=20.6u
xmpb2 db hb tail_pre vss sg13_hv_nmos w=10u l=1u as=3p ad=3p ps=20.6u pd=20.6u
xmpb3 db hb tail_pre vss sg13_hv_nmos w=10u l=1u as=3p ad=3p ps=20.6u pd=20.6u
xmpb4 db hb tail_pre vss sg13_hv_nmos w=10u l=1u as=3p ad=3p ps=20.6u pd=20.6u
* loads, 400 kohm: a gain near 18 from 0.8 V of drop, with 0.9 V left across the pair at 2.97 V
xrla vdd da vss rppd w=0.5u l=37u b=19
xrlb vdd db vss rppd w=0.5u l=37u b=19

* offset storage
* 32u x 32u MIM: 1.5 pF, about twice the latch gates while they conduct, so two
* thirds of the preamplifier output reaches the pair
xcca da gq cap_cmim w=32u l=32u
xccb db gp cap_cmim w=32u l=32u

* auto-zero switches, 1u/0.5u
* The latch gates are tied to cm while track_a is high. The gate signal is
* track_a_hb delayed by a weak inverter, so the switches open after both holds.
* Their charge is common mode and its mismatch is divided by the preamplifier gain.
xmza gp zero_hb cm vdd sg13_hv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmzb gq zero_hb cm vdd sg13_hv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* delay, weak 0.5u/16u pull-down into the next inverter
xmzc zero_h track_a_hb vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmzd zero_h track_a_hb vss vss sg13_hv_nmos w=0.5u l=16u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmze zero_hb zero_h vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmzf zero_hb zero_h vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* tail
* A long tail keeps the pair near weak inversion while it integrates, so the
* latch offset is divided by a large gain and the common-source kick stays small.
xmt tail strobe_h vss vss sg13_hv_nmos w=1u l=16u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* input pair, 12 x 5u/5u a side: 0.5 mV of VT offset sigma before the preamplifier gain
* The drain of the A preamplifier side falls when ha rises, so it drives gq.
xm1a p gp tail vss sg13_hv_nmos w=5u l=5u as=1.5p ad=1.5p ps=10.6u pd=10.6u
xm1b p gp tail vss sg13_hv_nmos w=5u l=5u as=1.5p ad=1.5p ps=10.6u pd=10.6u
xm1c p gp tail vss sg13_hv_nmos w=5u l=5u as=1.5p ad=1.5p ps=10.6u pd=10.6u
xm1d p gp tail vss sg13_hv_nmos w=5u l=5u as=1.5p ad=1.5p ps=10.6u pd=10.6u
xm1e p gp tail vss sg13_hv_nmos w=5u l=5u as=1.5p ad=1.5p ps=10.6u pd=10.6u
xm1f p gp tail vss sg13_hv_nmos w=5u l=5u as=1.5p ad=1.5p ps=10.6u pd=10.6u
xm1g p gp tail vss sg13_hv_nmos w=5u l=5u as=1.5p ad=1.5p ps=10.6u pd=10.6u
xm1h p gp tail vss sg13_hv_nmos w=5u l=5u as=1.5p ad=1.5p ps=10.6u pd=10.6u
xm1i p gp tail vss sg13_hv_nmos w=5u l=5u as=1.5p ad=1.5p ps=10.6u pd=10.6u
xm1j p gp tail vss sg13_hv_nmos w=5u l=5u as=1.5p ad=1.5p ps=10.6u pd=10.6u
xm1k p gp tail vss sg13_hv_nmos w=5u l=5u as=1.5p ad=1.5p ps=10.6u pd=10.6u
xm1l p gp tail vss sg13_hv_nmos w=5u l=5u as=1.5p ad=1.5p ps=10.6u pd=10.6u
xm2a q gq tail vss sg13_hv_nmos w=5u l=5u as=1.5p ad=1.5p ps=10.6u pd=10.6u
xm2b q gq tail vss sg13_hv_nmos w=5u l=5u as=1.5p ad=1.5p ps=10.6u pd=10.6u
xm2c q gq tail vss sg13_hv_nmos w=5u l=5u as=1.5p ad=1.5p ps=10.6u pd=10.6u
xm2d q gq tail vss sg13_hv_nmos w=5u l=5u as=1.5p ad=1.5p ps=10.6u pd=10.6u
xm2e q gq tail vss sg13_hv_nmos w=5u l=5u as=1.5p ad=1.5p ps=10.6u pd=10.6u
xm2f q gq tail vss sg13_hv_nmos w=5u l=5u as=1.5p ad=1.5p ps=10.6u pd=10.6u
xm2g q gq tail vss sg13_hv_nmos w=5u l=5u as=1.5p ad=1.5p ps=10.6u pd=10.6u
xm2h q gq tail vss sg13_hv_nmos w=5u l=5u as=1.5p ad=1.5p ps=10.6u pd=10.6u
xm2i q gq tail vss sg13_hv_nmos w=5u l=5u as=1.5p ad=1.5p ps=10.6u pd=10.6u
xm2j q gq tail vss sg13_hv_nmos w=5u l=5u as=1.5p ad=1.5p ps=10.6u pd=10.6u
xm2k q gq tail vss sg13_hv_nmos w=5u l=5u as=1.5p ad=1.5p ps=10.6u pd=10.6u
xm2l q gq tail vss sg13_hv_nmos w=5u l=5u as=1.5p ad=1.5p ps=10.6u pd=10.6u

* regenerative latch, 8u/2u so that its own offset stays well under the pair's
xm3 outa outb p vss sg13_hv_nmos w=8u l=2u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xm4 outb outa q vss sg13_hv_nmos w=8u l=2u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xm5 outa outb vdd vdd sg13_hv_pmos w=8u l=2u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xm6 outb outa vdd vdd sg13_hv_pmos w=8u l=2u as=2.4p ad=2.4p ps=16.6u pd=16.6u

* reset, 1u/0.5u: every node back at vdd well within the 1 us low phase
* The tail is pulled to vdd with the other nodes. Left floating it creeps up
* through the pair and drags the latch gates while they float.
xmra outa strobe_h vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmrb outb strobe_h vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmrp p strobe_h vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmrq q strobe_h vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmrt tail strobe_h vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* output inverters, equal loads on outa and outb
xmia seta outa vss vss sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmpa seta outa vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmib setb outb vss vss sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmpb setb outb vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* NOR latch, holds the decision through reset
* xmn2 is twice xmn4 to power up with decision low. A balanced latch sat at its
* trip point as the rail rose and stalled the transient. xmn2 only pulls while
* decision_b is high, so a set never fights it.
xmn1 decision_h setb vss vss sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmn2 decision_h decision_b vss vss sg13_hv_nmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmp1 nor1 setb vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmp2 decision_h decision_b nor1 vdd sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmn3 decision_b seta vss vss sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmn4 decision_b decision_h vss vss sg13_hv_nmos w=1u l=0.5u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmp3 nor2 seta vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmp4 decision_b decision_h nor2 vdd sg13_hv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u

.ends brr_comparator
