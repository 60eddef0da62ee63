* broadrailref start-up: injector into vref until the shunt conducts, and bias_ok_h

.subckt brr_startup vdd vss vref x bias_ok_h

* bleeder, 0.5u/400u, about 0.1 uA
* One long device, because a stack leaves floating nodes that stall the DC solution.
xmp_bleed sense vss vdd vdd sg13_hv_pmos w=0.5u l=400u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* sense follows the rail as it ramps, 0.2 pF
* The bleeder alone cannot lift sense within a 10 us ramp.
xc_sense vdd sense cap_cmim w=12u l=12u

* replica of MX with its own source diode, same sizes as MX
* sense falls once MX carries more than about a tenth of Is.
xmn_rep sense x rs vss sg13_hv_nmos w=40u l=1u as=12p ad=12p ps=80.6u pd=80.6u
xmn_dio rs rs vss vss sg13_hv_nmos w=40u l=1u as=12p ad=12p ps=80.6u pd=80.6u

* headroom detector, trips at vdd - vref of 0.29 to 0.36 V
* A weak diode from vdd and a strong device from vref carry the same sink current, so
* head rises once the rail comes within about 0.3 V of vref, before VREF leaves its band.
xmp_head_ref head_ref head_ref vdd vdd sg13_hv_pmos w=0.5u l=4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmn_head_ref head_ref vref vss vss sg13_hv_nmos w=0.5u l=400u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmp_head head head_ref vref vref sg13_hv_pmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmn_head head vref vss vss sg13_hv_nmos w=0.5u l=400u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* bias_ok_h, NOR of sense and head, 1u/1u
xmp_ok_head ok_top head vdd vdd sg13_hv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmp_ok bias_ok_h sense ok_top vdd sg13_hv_pmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmn_ok bias_ok_h sense vss vss sg13_hv_nmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmn_ok_head bias_ok_h head vss vss sg13_hv_nmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* injector gate: fast on, slow off over a 2 pF cap
* The injector fades over about 30 us, the time K Is takes to build up through the
* amplifier's 0.6 Mohm gate filter.
xmn_gate_on gate sense vss vss sg13_hv_nmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmp_gate_off gate sense vdd vdd sg13_hv_pmos w=0.5u l=140u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xc_gate gate vss cap_cmim w=36u l=36u

* injector, 1u/4u over 54 kohm of rppd, 5 to 12 uA with vref near 2.2 V
* The resistor keeps the injector from pushing vref up faster than the amplifier can lift x.
xr_inj vdd inj_s vss rppd w=0.5u l=108u b=0
xmp_inj vref gate inj_s vdd sg13_hv_pmos w=1u l=4u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* x floor, 8u/1u follower from vdd
* While sense is high, x is held where MX carries what pulls sense up, instead of the
* 0.3 V that the amplifier drives it to below target.
xmn_floor vdd sense x vss sg13_hv_nmos w=8u l=1u as=2.4p ad=2.4p ps=16.6u pd=16.6u

* hysteresis, 0.5u/100u, about 0.4 uA into sense while bias_ok_h is low
* It raises the floor to about 0.5 uA in MX before the hand-over.
xmp_hyst sense bias_ok_h vdd vdd sg13_hv_pmos w=0.5u l=100u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* estimated wire loads
cw_sense sense vss 10f
cw_ok bias_ok_h vss 10f
cw_gate gate vss 10f
cw_head head vss 10f

.ends brr_startup
