* two-device cell for the wire-load tests
.subckt cell a b c vdd vss
Xm1 n a vss vss sg13_lv_nmos w=1u l=0.13u
Xm2 b n vdd vdd sg13_lv_pmos w=2u l=0.13u  $ load
XR1 c n vss rppd w=1u l=2u b=0
.ends cell
