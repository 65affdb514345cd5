* ICCII- current conveyor
.subckt iccii y x xs z vmid ibn ibp vdd vss

* Sizes come from the gm/ID tables of sizing/gmid.py at |Vds| = 0.3 V.
* Each note gives the gm/ID at tt and the table's device and length.

* bias inputs
* nmos L 1, gm/ID 13: one 2 um unit that every nmos mirror repeats
Xmbn ibn ibn vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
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
* 13 units, 60 uA for the pair and 5 uA for its cascode bias
Xmt tail ibn vss vss sg13_lv_nmos w=26u l=1u ng=13 as=5.24p ad=5.24p ps=33.24u pd=33.24u
* nmos L 0.5, gm/ID 21 (27 at ss_cold): weak inversion leaves the tail 0.13 V at ss_cold
Xm1 f1 m tail vss sg13_lv_nmos w=30u l=0.5u ng=12 as=6.45p ad=5.7p ps=40.16u pd=34.56u
Xm2 f2 vmid tail vss sg13_lv_nmos w=30u l=0.5u ng=12 as=6.45p ad=5.7p ps=40.16u pd=34.56u
* nmos L 0.25, gm/ID 18: short for a fast cascode node
Xm1c d vcn f1 vss sg13_lv_nmos w=10u l=0.25u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
Xm2c g vcn f2 vss sg13_lv_nmos w=10u l=0.25u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
* pmos L 0.25, gm/ID 9.4: the lowest gm/ID whose diode still leaves m1c 0.18 V
* at ss_cold. L 0.5 is quieter but costs 4.5 degrees of margin.
Xm3 e3 d vdd vdd sg13_lv_pmos w=5.6u l=0.25u ng=4 as=1.484p ad=1.064p ps=10.52u pd=7.12u
Xm3c d vbpc e3 vdd sg13_lv_pmos w=9.6u l=0.25u ng=4 as=2.544p ad=1.824p ps=16.52u pd=11.12u
Xm4 e4 d vdd vdd sg13_lv_pmos w=5.6u l=0.25u ng=4 as=1.484p ad=1.064p ps=10.52u pd=7.12u
Xm4c g vbpc e4 vdd sg13_lv_pmos w=9.6u l=0.25u ng=4 as=2.544p ad=1.824p ps=16.52u pd=11.12u

* pair cascode gate
* The gate rides on the tail, one replica Vgs and 30 kOhm above it, so the pair
* keeps about 0.14 V across it at every corner while vmid moves with vdd.
Xmbpb vcn ibp vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* nmos L 0.25, the density of m1c and m2c
Xmncn vcn vcn rcn vss sg13_lv_nmos w=1.66u l=0.25u ng=1 as=0.5644p ad=0.5644p ps=4u pd=4u
XRcn rcn tail vss rppd w=0.5u l=58u b=0

* midpoint divider
* 1 MOhm and 0.25 pF on each side. Above about 0.5 MHz the capacitors set the
* ratio. A longer resistor would not be quieter at 8 MHz, because the rppd's own
* capacitance already makes each side a distributed line there.
XRy1 y ry vss rppd w=0.5u l=985u b=0
XRy2 ry m vss rppd w=0.5u l=985u b=0
XRx1 xs rx vss rppd w=0.5u l=985u b=0
XRx2 rx m vss rppd w=0.5u l=985u b=0
XCy m y cap_cmim w=12.91u l=12.91u
XCx m xs cap_cmim w=12.91u l=12.91u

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
* pmos L 0.25, gm/ID 11.7, 40 uA: short for a small load on g
Xmpx px g vdd vdd sg13_lv_pmos w=14u l=0.25u ng=8 as=3.185p ad=2.66p ps=21.14u pd=17.04u
Xmpxc x vbpc px vdd sg13_lv_pmos w=14u l=0.25u ng=8 as=3.185p ad=2.66p ps=21.14u pd=17.04u
* nmos L 0.5, gm/ID 14.5, eight times m6
Xmnxc x vbnc nx vss sg13_lv_nmos w=12u l=0.5u ng=8 as=2.73p ad=2.28p ps=18.64u pd=15.04u
Xmnx nx nd vss vss sg13_lv_nmos w=12u l=0.5u ng=8 as=2.73p ad=2.28p ps=18.64u pd=15.04u

* Miller compensation
* 0.23 pF and 4.7 kOhm hold 60 degrees with the output conveyor's load, 12.4 kOhm
* and the next Y, which is the hardest case. Rz puts the zero in the left half-plane.
XCc g cz cap_cmim w=12.5u l=12.5u
XRz cz x vss rppd w=0.5u l=9u b=0

* half-scale copies of the driver
* Each copy crosses to the other device type before it reaches Z, so the
* current that enters X leaves Z.
Xmnc nc nd vss vss sg13_lv_nmos w=6u l=0.5u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u
Xmncc pdg vbnc nc vss sg13_lv_nmos w=6u l=0.5u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u
Xmpc pc g vdd vdd sg13_lv_pmos w=7u l=0.25u ng=4 as=1.855p ad=1.33p ps=12.62u pd=8.52u
Xmpcc ndg vbpc pc vdd sg13_lv_pmos w=7u l=0.25u ng=4 as=1.855p ad=1.33p ps=12.62u pd=8.52u

* Z sources, twice the copies
* pmos L 0.25, gm/ID 9.8: its fT of 3 GHz keeps the diode pole near 1 GHz
Xmpd pdm pdg vdd vdd sg13_lv_pmos w=4.4u l=0.25u ng=4 as=1.166p ad=0.836p ps=8.72u pd=5.92u
Xmpdc pdg vbpc pdm vdd sg13_lv_pmos w=12u l=0.5u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
Xmpz pzm pdg vdd vdd sg13_lv_pmos w=8.8u l=0.25u ng=8 as=2.002p ad=1.672p ps=14.64u pd=11.84u
* pmos L 0.5 cascode, gm/gds 44
Xmpzc z vbpc pzm vdd sg13_lv_pmos w=24u l=0.5u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
* nmos L 1, gm/ID 11.5: the nmos half sets Z's output resistance, so it is long
Xmndc ndg vbnc ndm vss sg13_lv_nmos w=6u l=1u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u
Xmnd ndm ndg vss vss sg13_lv_nmos w=6u l=1u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u
Xmnzc z vbnc nzm vss sg13_lv_nmos w=12u l=1u ng=8 as=2.73p ad=2.28p ps=18.64u pd=15.04u
Xmnz nzm ndg vss vss sg13_lv_nmos w=12u l=1u ng=8 as=2.73p ad=2.28p ps=18.64u pd=15.04u

* wire load estimates
Cw_g g vss 3f
Cw_m m vss 5f
Cw_x x vss 5f
Cw_nd nd vss 3f
Cw_z z vss 5f
Cw_pdg pdg vss 3f
Cw_ndg ndg vss 3f
.ends iccii
