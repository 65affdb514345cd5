* DOGIF range switch bank: eight unit switches and their gate drivers
.subckt swbank c1u1 c1u2 c1u3 c2u1 c2u2 c2u3 c1f c2f range_lo vdd vss

* Every switch is made of 0.5 um fingers at minimum L, which needs the least width
* for its Ron and in this kit also leaks least. Ron is about 2140 Ohm over the
* finger count at ss_hot, the worst corner. Finger counts stay odd, because the
* junction terms use the kit's odd-finger formula.

* range_lo buffer, two inverters
XIn1 rb   range_lo vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIp1 rb   range_lo vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* sized for the six switched gates within 1 ns
XIn2 gate rb vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XIp2 gate rb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* always-on units, gate on vdd like a driver held high
* 75 fingers, about 29 Ohm at ss_hot, a lead Ron/R1 near 0.010 rad at 8 MHz.
* The unit never turns off, so its width costs no leakage.
XS1f c1f vdd vss vss sg13_lv_nmos w=37.5u l=0.13u ng=75 as=7.2p ad=7.2p ps=66.8u pd=66.8u
XS2f c2f vdd vss vss sg13_lv_nmos w=37.5u l=0.13u ng=75 as=7.2p ad=7.2p ps=66.8u pd=66.8u

* switched units
* 17 fingers, about 126 Ohm at ss_hot, a lead Ron/(4 R1) near 0.011 rad at 2 MHz
* and 0.014 rad with the low resistors of ss_bcs_hot.
* Three of them off leak about 0.34 uS at ff_hot with the plate at 0 V.
XS11 c1u1 gate vss vss sg13_lv_nmos w=8.5u l=0.13u ng=17 as=1.69p ad=1.69p ps=15.76u pd=15.76u
XS12 c1u2 gate vss vss sg13_lv_nmos w=8.5u l=0.13u ng=17 as=1.69p ad=1.69p ps=15.76u pd=15.76u
XS13 c1u3 gate vss vss sg13_lv_nmos w=8.5u l=0.13u ng=17 as=1.69p ad=1.69p ps=15.76u pd=15.76u
XS21 c2u1 gate vss vss sg13_lv_nmos w=8.5u l=0.13u ng=17 as=1.69p ad=1.69p ps=15.76u pd=15.76u
XS22 c2u2 gate vss vss sg13_lv_nmos w=8.5u l=0.13u ng=17 as=1.69p ad=1.69p ps=15.76u pd=15.76u
XS23 c2u3 gate vss vss sg13_lv_nmos w=8.5u l=0.13u ng=17 as=1.69p ad=1.69p ps=15.76u pd=15.76u

.ends swbank
