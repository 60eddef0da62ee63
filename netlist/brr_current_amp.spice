* broadrailref current amplifier, K = 2 x 20/7 = 5.71 from the rail into vref

.subckt brr_current_amp vdd vss isense vref

* sense mirror k1 = 2, units of 2u/10u
* Long units hold the ratio while the output drain follows vdd.
xmn_in_0 isense isense vss vss sg13_hv_nmos w=2u l=10u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmn_in_1 isense isense vss vss sg13_hv_nmos w=2u l=10u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmn_out_0 pg isense vss vss sg13_hv_nmos w=2u l=10u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmn_out_1 pg isense vss vss sg13_hv_nmos w=2u l=10u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmn_out_2 pg isense vss vss sg13_hv_nmos w=2u l=10u as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmn_out_3 pg isense vss vss sg13_hv_nmos w=2u l=10u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* output mirror k2 = 20/7, units of 8u/20u
* Weak inversion keeps the output saturated with 0.57 V across it at 2.97 V, and the
* long channel keeps the supply-driven current into vref near 90 nA/V.
xmp_in_0 pg pg vdd vdd sg13_hv_pmos w=8u l=20u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmp_in_1 pg pg vdd vdd sg13_hv_pmos w=8u l=20u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmp_in_2 pg pg vdd vdd sg13_hv_pmos w=8u l=20u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmp_in_3 pg pg vdd vdd sg13_hv_pmos w=8u l=20u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmp_in_4 pg pg vdd vdd sg13_hv_pmos w=8u l=20u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmp_in_5 pg pg vdd vdd sg13_hv_pmos w=8u l=20u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmp_in_6 pg pg vdd vdd sg13_hv_pmos w=8u l=20u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmp_out_0 vref pf vdd vdd sg13_hv_pmos w=8u l=20u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmp_out_1 vref pf vdd vdd sg13_hv_pmos w=8u l=20u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmp_out_2 vref pf vdd vdd sg13_hv_pmos w=8u l=20u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmp_out_3 vref pf vdd vdd sg13_hv_pmos w=8u l=20u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmp_out_4 vref pf vdd vdd sg13_hv_pmos w=8u l=20u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmp_out_5 vref pf vdd vdd sg13_hv_pmos w=8u l=20u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmp_out_6 vref pf vdd vdd sg13_hv_pmos w=8u l=20u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmp_out_7 vref pf vdd vdd sg13_hv_pmos w=8u l=20u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmp_out_8 vref pf vdd vdd sg13_hv_pmos w=8u l=20u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmp_out_9 vref pf vdd vdd sg13_hv_pmos w=8u l=20u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmp_out_10 vref pf vdd vdd sg13_hv_pmos w=8u l=20u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmp_out_11 vref pf vdd vdd sg13_hv_pmos w=8u l=20u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmp_out_12 vref pf vdd vdd sg13_hv_pmos w=8u l=20u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmp_out_13 vref pf vdd vdd sg13_hv_pmos w=8u l=20u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmp_out_14 vref pf vdd vdd sg13_hv_pmos w=8u l=20u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmp_out_15 vref pf vdd vdd sg13_hv_pmos w=8u l=20u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmp_out_16 vref pf vdd vdd sg13_hv_pmos w=8u l=20u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmp_out_17 vref pf vdd vdd sg13_hv_pmos w=8u l=20u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmp_out_18 vref pf vdd vdd sg13_hv_pmos w=8u l=20u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xmp_out_19 vref pf vdd vdd sg13_hv_pmos w=8u l=20u as=2.4p ad=2.4p ps=16.6u pd=16.6u

* gate filter, 6 x 0.5u/200u rppd, about 0.6 Mohm
* Is carries the pair's signal, and K times it competes with MX at the local loop's
* crossover. With the output gates this puts a pole near 20 kHz in the global loop.
* At 0.3 Mohm and K = 5.7 the global loop peaked at -5.4 dB (doc/notes/amp-gain-filter.md).
xrf_0 pg pf_1 vss rppd w=0.5u l=200u b=0
xrf_1 pf_1 pf_2 vss rppd w=0.5u l=200u b=0
xrf_2 pf_2 pf_3 vss rppd w=0.5u l=200u b=0
xrf_3 pf_3 pf_4 vss rppd w=0.5u l=200u b=0
xrf_4 pf_4 pf_5 vss rppd w=0.5u l=200u b=0
xrf_5 pf_5 pf vss rppd w=0.5u l=200u b=0

* estimated wire loads
cw_pg pg vss 10f
cw_pf pf vss 10f

.ends brr_current_amp
