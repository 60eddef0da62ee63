* Magic-style flat extraction for tests/layout/test_lvs_mend.py, written here:
* one npn13g2, one shorted dummy, one MOS and three coupling capacitors.
.subckt top a b vss c
X0 c b a vss npn13g2 we=70n le=0.9u
X1 vss vss vss vss npn13g2 we=70n le=0.9u
X2 c b a vss sg13_lv_nmos w=1u l=0.34u as=1p ad=1p ps=4u pd=4u
C0 b a 0.5f
C1 c vss 1.2f **FLOATING
C2 a c 0
.ends
