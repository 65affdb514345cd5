* ICCII- current conveyor
.subckt iccii y x xs z vmid ibn ibp vdd vss

* Sizes come from the gm/ID tables of sizing/gmid.py at |Vds| = 0.3 V.
* Each note gives the gm/ID at tt and the table's device and length.
* Noise shares are from .noise at 8 MHz: Z current with the input conveyor's loads.

* bias inputs
* nmos L 1, gm/ID 13: one 2 um unit that every nmos mirror repeats
Xmbn ibn ibn vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* The tail repeats this diode 21 times, so its noise and the bias mirror's reach
* the pair 21 times larger. 2 pF puts the diode's pole near 5 MHz.
XCibn ibn vss cap_cmim w=36.51u l=36.51u
* pmos L 1, gm/ID 10.5: one 4 um unit that every pmos mirror repeats
Xmbp ibp ibp vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* cascode gates
* A diode at the cascodes' own density over 43 kOhm sets every main device near 0.2 V.
* A triode device in its place let the mains drift to 0.32 V at 85 C.
Xmbpa vbnc ibp vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* nmos L 0.5, gm/ID 14.5, the density of the X driver's cascode
Xmna vbnc vbnc bnb vss sg13_lv_nmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XRbn bnb vss vss rppd w=0.5u l=85u b=0
Xmbna vbpc ibn vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* pmos L 0.25, gm/ID 12, the density of the X driver's cascode
Xmpa vbpc vbpc bpb vdd sg13_lv_pmos w=1.75u l=0.25u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
XRbp vdd bpb vss rppd w=0.5u l=85u b=0

* input pair
* The pair compares the midpoint of Y and X with vmid, so it never sees the
* 124 mV swing. Two linearised pairs would need about 100 uA each for the same
* noise, and no degeneration fits under the pair at 1.08 V and -40 C.
* 21 units, 100 uA for the pair and 5 uA for its cascode bias
Xmt tail ibn vss vss sg13_lv_nmos w=42u l=1u ng=21 as=8.28p ad=8.28p ps=52.28u pd=52.28u
* nmos L 0.5, gm/ID 21 (27 at ss_cold): weak inversion leaves the tail 0.13 V at ss_cold.
* A larger pair needs a larger Cc for the output conveyor's margin, and Cc's
* current through X raises the filter's gain.
Xm1 f1 m tail vss sg13_lv_nmos w=50u l=0.5u ng=20 as=10.25p ad=9.5p ps=63.2u pd=57.6u
Xm2 f2 vmid tail vss sg13_lv_nmos w=50u l=0.5u ng=20 as=10.25p ad=9.5p ps=63.2u pd=57.6u
* nmos L 0.25, gm/ID 18: short for a fast cascode node
Xm1c d vcn f1 vss sg13_lv_nmos w=17.5u l=0.25u ng=5 as=3.85p ad=3.85p ps=23.2u pd=23.2u
Xm2c g vcn f2 vss sg13_lv_nmos w=17.5u l=0.25u ng=5 as=3.85p ad=3.85p ps=23.2u pd=23.2u
* pmos L 0.5, gm/ID 8.8: the lowest gm/ID whose diode still leaves m1c 0.18 V at
* ss_cold. At L 0.25 their flicker noise at 8 MHz was nearly as large as their thermal noise.
Xm3 e3 d vdd vdd sg13_lv_pmos w=14.7u l=0.5u ng=7 as=3.108p ad=3.108p ps=19.76u pd=19.76u
Xm3c d vbpc e3 vdd sg13_lv_pmos w=17.15u l=0.25u ng=7 as=3.626p ad=3.626p ps=22.56u pd=22.56u
Xm4 e4 d vdd vdd sg13_lv_pmos w=14.7u l=0.5u ng=7 as=3.108p ad=3.108p ps=19.76u pd=19.76u
Xm4c g vbpc e4 vdd sg13_lv_pmos w=17.15u l=0.25u ng=7 as=3.626p ad=3.626p ps=22.56u pd=22.56u

* pair cascode gate
* The gate rides on the tail, one replica Vgs and 30 kOhm above it, so the pair
* keeps about 0.14 V across it at every corner while vmid moves with vdd.
Xmbpb vcn ibp vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* nmos L 0.25, the density of m1c and m2c
Xmncn vcn vcn rcn vss sg13_lv_nmos w=1.66u l=0.25u ng=1 as=0.5644p ad=0.5644p ps=4u pd=4u
XRcn rcn tail vss rppd w=0.5u l=58u b=0
* Without this capacitor the bias current's noise through Rcn reached Z at 2 pA/rtHz
* in the block's .noise.
XCcn vcn tail cap_cmim w=25.82u l=25.82u

* midpoint divider
* 1 MOhm and 0.325 pF on each side. Above about 0.5 MHz the capacitors set the
* ratio. A longer resistor would not be quieter at 8 MHz, because the rppd's own
* capacitance already makes each side a distributed line there, so only a larger
* capacitor lowers the resistors' noise. Cy loads n1 and n2 and lowers the range
* ratio, and Cx's current raises the output conveyor's Z gain, which sets the limit.
XRy1 y ry vss rppd w=0.5u l=985u b=0
XRy2 ry m vss rppd w=0.5u l=985u b=0
XRx1 xs rx vss rppd w=0.5u l=985u b=0
XRx2 rx m vss rppd w=0.5u l=985u b=0
XCy m y cap_cmim w=14.72u l=14.72u
XCx m xs cap_cmim w=14.72u l=14.72u

* nmos driver gate
* The nmos gate follows g through Ccp above 1.3 MHz, so both halves push at the
* signal while a 5 uA diode holds the quiescent current through Rb.
Xmbpc nb ibp vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* nmos L 0.5, gm/ID 14.5, cascoded so its Vds matches the driver's
Xm6c nb vbnc n6 vss sg13_lv_nmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xm6 n6 nb vss vss sg13_lv_nmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XRb nb nd vss rppd w=0.5u l=985u b=0
* 0.2 pF against about 0.12 pF on nd, so nd carries 63% of g's swing
XCcp nd g cap_cmim w=11.55u l=11.55u

* X driver
* The driver and its copies set most of Z's own noise, which grows with their
* quiescent current. 20 uA left the filter's HD3 at -47 dBc; 30 uA gives -61 dBc.
* pmos L 0.25, gm/ID 11.7: short for a small load on g
Xmpx px g vdd vdd sg13_lv_pmos w=10.5u l=0.25u ng=6 as=2.52p ad=1.995p ps=16.88u pd=12.78u
Xmpxc x vbpc px vdd sg13_lv_pmos w=10.5u l=0.25u ng=6 as=2.52p ad=1.995p ps=16.88u pd=12.78u
* nmos L 0.5, gm/ID 14.5, six times m6
Xmnxc x vbnc nx vss sg13_lv_nmos w=9u l=0.5u ng=6 as=2.16p ad=1.71p ps=14.88u pd=11.28u
Xmnx nx nd vss vss sg13_lv_nmos w=9u l=0.5u ng=6 as=2.16p ad=1.71p ps=14.88u pd=11.28u

* Miller compensation
* 0.44 pF and 4.2 kOhm hold the output conveyor's margin, with 12.4 kOhm and the
* next Y on its X, which is the hardest case; ff_cold is its worst corner.
* Rz puts the zero in the left half-plane, and a longer Rz lost margin there.
XCc g cz cap_cmim w=17.13u l=17.13u
XRz cz x vss rppd w=0.5u l=8u b=0

* full-scale copies of the driver
* Each copy crosses to the other device type before it reaches Z, so the
* current that enters X leaves Z. Half-scale copies with a doubling mirror
* put four times their own noise power on Z.
Xmnc nc nd vss vss sg13_lv_nmos w=9u l=0.5u ng=6 as=2.16p ad=1.71p ps=14.88u pd=11.28u
Xmncc pdg vbnc nc vss sg13_lv_nmos w=9u l=0.5u ng=6 as=2.16p ad=1.71p ps=14.88u pd=11.28u
Xmpc pc g vdd vdd sg13_lv_pmos w=10.5u l=0.25u ng=6 as=2.52p ad=1.995p ps=16.88u pd=12.78u
Xmpcc ndg vbpc pc vdd sg13_lv_pmos w=10.5u l=0.25u ng=6 as=2.52p ad=1.995p ps=16.88u pd=12.78u

* Z sources, equal to the copies
* pmos L 0.5, gm/ID 9.6: less flicker noise than L 0.25 for a little more lag
Xmpd pdm pdg vdd vdd sg13_lv_pmos w=11.58u l=0.5u ng=6 as=2.7792p ad=2.2002p ps=18.32u pd=13.86u
Xmpdc pdg vbpc pdm vdd sg13_lv_pmos w=14.4u l=0.5u ng=6 as=3.456p ad=2.736p ps=22.08u pd=16.68u
Xmpz pzm pdg vdd vdd sg13_lv_pmos w=11.58u l=0.5u ng=6 as=2.7792p ad=2.2002p ps=18.32u pd=13.86u
* pmos L 0.5 cascode, gm/gds 53
Xmpzc z vbpc pzm vdd sg13_lv_pmos w=14.4u l=0.5u ng=6 as=3.456p ad=2.736p ps=22.08u pd=16.68u
* nmos L 1, gm/ID 11: the nmos half sets Z's output resistance, so it is long
Xmnd ndm ndg vss vss sg13_lv_nmos w=8.1u l=1u ng=6 as=1.944p ad=1.539p ps=13.68u pd=10.38u
Xmnz nzm ndg vss vss sg13_lv_nmos w=8.1u l=1u ng=6 as=1.944p ad=1.539p ps=13.68u pd=10.38u
* nmos L 1 cascodes at twice the width, which keeps the mains out of triode at tt
Xmndc ndg vbnc ndm vss sg13_lv_nmos w=16.2u l=1u ng=6 as=3.888p ad=3.078p ps=24.48u pd=18.48u
Xmnzc z vbnc nzm vss sg13_lv_nmos w=16.2u l=1u ng=6 as=3.888p ad=3.078p ps=24.48u pd=18.48u

* copy lag trim
* Sets the conveyor's Y to Z lag at 8 MHz with the switches' Ron, for Q near 4.55 at tt.
XCmn ndg vss cap_cmim w=4.47u l=4.47u
XCmp vdd pdg cap_cmim w=4.47u l=4.47u

* wire load estimates
Cw_g g vss 3f
Cw_m m vss 5f
Cw_x x vss 5f
Cw_nd nd vss 3f
Cw_z z vss 5f
Cw_pdg pdg vss 3f
Cw_ndg ndg vss 3f
.ends iccii
