* ICCII- current conveyor
.subckt iccii y x xs z vmid ibn ibp reset vdd vss

* bias inputs
Xmbn ibn ibn vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XCibn ibn vss cap_cmim w=36.51u l=36.51u
Xmbp ibp ibp vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* cascode gates
Xmbpa vbnc ibp vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
Xmna vbnc vbnc bnb vss sg13_lv_nmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XRbn bnb vss vss rppd w=0.5u l=85u b=0
Xmbna vbpc ibn vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
Xmpa vbpc vbpc bpb vdd sg13_lv_pmos w=1.75u l=0.25u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u
XRbp vdd bpb vss rppd w=0.5u l=85u b=0

* input pair
Xmt tail ibn vss vss sg13_lv_nmos w=84u l=1u ng=42 as=16.56p ad=15.96p ps=104.6u pd=99.96u
Xm1 f1 m tail vss sg13_lv_nmos w=40u l=0.5u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u
Xm2 f2 r tail vss sg13_lv_nmos w=40u l=0.5u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u
Xm1c d vcn f1 vss sg13_lv_nmos w=17.5u l=0.25u ng=5 as=3.85p ad=3.85p ps=23.2u pd=23.2u
Xm2c g vcn f2 vss sg13_lv_nmos w=17.5u l=0.25u ng=5 as=3.85p ad=3.85p ps=23.2u pd=23.2u
Xm3 e3 d vdd vdd sg13_lv_pmos w=14.7u l=0.5u ng=7 as=3.108p ad=3.108p ps=19.76u pd=19.76u
Xm3c d vbpc e3 vdd sg13_lv_pmos w=17.15u l=0.25u ng=7 as=3.626p ad=3.626p ps=22.56u pd=22.56u
Xm4 e4 d vdd vdd sg13_lv_pmos w=14.7u l=0.5u ng=7 as=3.108p ad=3.108p ps=19.76u pd=19.76u
Xm4c g vbpc e4 vdd sg13_lv_pmos w=17.15u l=0.25u ng=7 as=3.626p ad=3.626p ps=22.56u pd=22.56u

* pair cascode gate
Xmbpb vcn ibp vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
Xmncn vcn vcn rcn vss sg13_lv_nmos w=1.66u l=0.25u ng=1 as=0.5644p ad=0.5644p ps=4u pd=4u
XRcn rcn tail vss rppd w=0.5u l=58u b=0
XCcn vcn tail cap_cmim w=25.82u l=25.82u

* divider
XCy m y cap_cmim w=5.77u l=5.77u
XCx m xs cap_cmim w=5.77u l=5.77u

* averaging lines
XRy1 y ly1 vss rhigh w=0.5u l=92u b=0
XRy2 ly1 ly2 vss rhigh w=0.5u l=92u b=0
XRy3 ly2 ly3 vss rhigh w=0.5u l=92u b=0
XRy4 ly3 a vss rhigh w=0.5u l=92u b=0
XRx1 xs lx1 vss rhigh w=0.5u l=92u b=0
XRx2 lx1 lx2 vss rhigh w=0.5u l=92u b=0
XRx3 lx2 lx3 vss rhigh w=0.5u l=92u b=0
XRx4 lx3 a vss rhigh w=0.5u l=92u b=0

* pseudo-resistors and their replica
Xmpr gr ibp vdd vdd sg13_lv_pmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xmrep gr gr vmid vss sg13_lv_nmos w=16u l=2u ng=4 as=3.64p ad=3.04p ps=21.82u pd=17.52u
Xmpm1 a gr pm1 vss sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xmpm2 pm1 gr pm2 vss sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xmpm3 pm2 gr pm3 vss sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xmpm4 pm3 gr m vss sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xmpr1 vmid gr pr1 vss sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xmpr2 pr1 gr pr2 vss sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xmpr3 pr2 gr pr3 vss sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xmpr4 pr3 gr r vss sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* reference image of the divider
XCr1 r vmid cap_cmim w=5.77u l=5.77u
XCr2 r vmid cap_cmim w=5.77u l=5.77u

* divider reset
Xmrm a reset m vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xmrr vmid reset r vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* nmos driver gate
Xmbpc nb ibp vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
Xm6c nb vbnc n6 vss sg13_lv_nmos w=0.75u l=0.25u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
Xm6 n6 nb vss vss sg13_lv_nmos w=0.75u l=0.25u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XRb nb nd vss rppd w=0.5u l=985u b=0
XCcp nd g cap_cmim w=8.16u l=8.16u

* X driver
Xmpx px g vdd vdd sg13_lv_pmos w=10.5u l=0.25u ng=6 as=2.52p ad=1.995p ps=16.88u pd=12.78u
Xmpxc x vbpc px vdd sg13_lv_pmos w=10.5u l=0.25u ng=6 as=2.52p ad=1.995p ps=16.88u pd=12.78u
Xmnxc x vbnc nx vss sg13_lv_nmos w=4.5u l=0.25u ng=3 as=1.2p ad=0.855p ps=8.9u pd=5.7u
Xmnx nx nd vss vss sg13_lv_nmos w=4.5u l=0.25u ng=3 as=1.2p ad=0.855p ps=8.9u pd=5.7u

* Miller compensation
XCc g cz cap_cmim w=10u l=10u
XRz cz x vss rppd w=0.5u l=4u b=0

* full-scale copies of the driver
Xmnc nc nd vss vss sg13_lv_nmos w=4.5u l=0.25u ng=3 as=1.2p ad=0.855p ps=8.9u pd=5.7u
Xmncc pdg vbnc nc vss sg13_lv_nmos w=4.5u l=0.25u ng=3 as=1.2p ad=0.855p ps=8.9u pd=5.7u
Xmpc pc g vdd vdd sg13_lv_pmos w=10.5u l=0.25u ng=6 as=2.52p ad=1.995p ps=16.88u pd=12.78u
Xmpcc ndg vbpc pc vdd sg13_lv_pmos w=10.5u l=0.25u ng=6 as=2.52p ad=1.995p ps=16.88u pd=12.78u

* Z sources
Xmpd pdm pdg vdd vdd sg13_lv_pmos w=11.58u l=0.5u ng=6 as=2.7792p ad=2.2002p ps=18.32u pd=13.86u
Xmpdc pdg vbpc pdm vdd sg13_lv_pmos w=14.4u l=0.5u ng=6 as=3.456p ad=2.736p ps=22.08u pd=16.68u
Xmpz pzm pdg vdd vdd sg13_lv_pmos w=11.58u l=0.5u ng=6 as=2.7792p ad=2.2002p ps=18.32u pd=13.86u
Xmpzc z vbpc pzm vdd sg13_lv_pmos w=14.4u l=0.5u ng=6 as=3.456p ad=2.736p ps=22.08u pd=16.68u
Xmnd ndm ndg vss vss sg13_lv_nmos w=8.1u l=1u ng=6 as=1.944p ad=1.539p ps=13.68u pd=10.38u
Xmnz nzm ndg vss vss sg13_lv_nmos w=8.1u l=1u ng=6 as=1.944p ad=1.539p ps=13.68u pd=10.38u
Xmndc ndg vbnc ndm vss sg13_lv_nmos w=16.2u l=1u ng=6 as=3.888p ad=3.078p ps=24.48u pd=18.48u
Xmnzc z vbnc nzm vss sg13_lv_nmos w=16.2u l=1u ng=6 as=3.888p ad=3.078p ps=24.48u pd=18.48u

* wire load estimates
Cw_g g vss 3f
Cw_m m vss 3f
Cw_x x vss 5f
Cw_nd nd vss 3f
Cw_z z vss 5f
Cw_pdg pdg vss 3f
Cw_ndg ndg vss 3f
.ends iccii
