* cell, extracted
.subckt cell a b c vdd vss
X0 n a vss vss sg13_lv_nmos w=1u l=0.13u
X1 b n vdd vdd sg13_lv_pmos w=2u l=0.13u
X2 c n vss rppd w=1u l=2u b=0
C0 a vss 2e-15
C1 a b 1f
C2 n vdd 0.003p
C3 b net_7 5e-16
C4 c vss 2e-16
C5 vdd vss 1e-14
.ends
