* ICCII- current conveyor: Y follows to X through a capacitively divided pair, Z = -I(X)
* Ports: y x xs z vmid ibn ibp reset vdd vss
*   y      high-impedance voltage input
*   x      low-impedance node, driven by the class-AB stage
*   xs     X sense (same net as x in the filter; split in the follower bench for the Tian probe)
*   z      current output, a copy of the X current with the opposite sign
*   vmid   mid rail, DC reference of the divider
*   ibn    5 uA sunk from the mirror bank (NMOS diode here)
*   ibp    5 uA sourced by the mirror bank (PMOS diode here)
*   reset  high during the start-up hold: shorts the divider's pseudo-resistors
* Wire loads of the drawn cell, for simulation, are in iccii_wires.inc (LVS reads this file alone).
* Class-AB X driver: the PMOS is driven from the first stage's output g, the NMOS from g through
* Ccp onto a gate held at a replica bias by a 1.6 MOhm line, so both push and pull are active at f0.
.subckt iccii y x xs z vmid ibn ibp reset vdd vss

* bias inputs
Xmbn ibn ibn vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u    $ unit of the tail; 1 um for matching
XCibn ibn vss cap_cmim w=36.51u l=36.51u                                                 $ 2 pF: filters the bias line noise
Xmbp ibp ibp vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u     $ PMOS bias unit

* cascode gates: a diode over a resistor, Vgs plus the drop, for the main devices' Vds
Xmbpa vbnc ibp vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u   $ copies Ibp
Xmna vbnc vbnc bnb vss sg13_lv_nmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u      $ narrow: Vgs above the NMOS cascodes'
XRbn bnb vss vss rppd w=0.5u l=110u b=0                                                  $ 56 kOhm: mnx out of triode at ss_cold
Xmbna vbpc ibn vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  $ copies Ibn
Xmpa vbpc vbpc bpb vdd sg13_lv_pmos w=1.75u l=0.25u as=0.595p ad=0.595p ps=4.18u pd=4.18u  $ narrow PMOS diode
XRbp vdd bpb vss rppd w=0.5u l=85u b=0                                                   $ 43 kOhm: m4c kept in saturation at ff_hot

* input pair: 13 units of tail, 65 uA at tt; 24/0.35 for gm at the divider's low-capacitance gates
Xmt tail ibn vss vss sg13_lv_nmos w=104u l=1u ng=26 as=20.96p ad=19.76p ps=122.48u pd=113.88u  $ 13 x mbn
Xm1 f1 m tail vss sg13_lv_nmos w=24u l=0.35u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u      $ divider side
Xm2 f2 r tail vss sg13_lv_nmos w=24u l=0.35u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u      $ reference image side
Xm1c d vcn f1 vss sg13_lv_nmos w=12.6u l=0.25u ng=6 as=3.024p ad=2.394p ps=19.68u pd=14.88u   $ cascode: gain, low Miller on the pair
Xm2c g vcn f2 vss sg13_lv_nmos w=12.6u l=0.25u ng=6 as=3.024p ad=2.394p ps=19.68u pd=14.88u
Xm3 e3 d vdd vdd sg13_lv_pmos w=6u l=0.25u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u          $ mirror load, short for a fast pole at d
Xm3c d vbpc e3 vdd sg13_lv_pmos w=12u l=0.25u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
Xm4 e4 d vdd vdd sg13_lv_pmos w=6u l=0.25u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
Xm4c g vbpc e4 vdd sg13_lv_pmos w=12u l=0.25u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u      $ e4: low-impedance node for Cc

* pair cascode gate, a diode on the tail plus 30 kOhm
Xmbpb vcn ibp vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
Xmncn vcn vcn rcn vss sg13_lv_nmos w=1.66u l=0.25u as=0.5644p ad=0.5644p ps=4u pd=4u
XRcn rcn tail vss rppd w=0.5u l=58u b=0                                                  $ 30 kOhm: pair Vds at the tail's common mode
XCcn vcn tail cap_cmim w=25.82u l=25.82u                                                 $ 1 pF: vcn follows the tail

* divider: m sits halfway between y and xs; the ratio is set by two matched 45 fF cmim
XCy m y cap_cmim w=5.4772u l=5.4772u
XCx m xs cap_cmim w=5.4772u l=5.4772u

* averaging lines: DC of y and xs to a, 1.1 MOhm a side of rhigh (11 fF on X, not rppd's 44 fF)
XRy1 y ly1 vss rhigh w=0.5u l=92u b=0
XRy2 ly1 ly2 vss rhigh w=0.5u l=92u b=0
XRy3 ly2 ly3 vss rhigh w=0.5u l=92u b=0
XRy4 ly3 a vss rhigh w=0.5u l=92u b=0
XRx1 xs lx1 vss rhigh w=0.5u l=92u b=0
XRx2 lx1 lx2 vss rhigh w=0.5u l=92u b=0
XRx3 lx2 lx3 vss rhigh w=0.5u l=92u b=0
XRx4 lx3 a vss rhigh w=0.5u l=92u b=0

* pseudo-resistors a-m and vmid-r, gates from a replica at vmid: GOhm at f0, far below 0.1 uS
Xmpr gr ibp vdd vdd sg13_lv_pmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u            $ about 20 nA into the replica
Xmrep gr gr vmid vss sg13_lv_nmos w=16u l=4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u        $ pseudo-resistors' length, wide
Xmpm1 a gr pm1 vss sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u              $ two in series, least width
Xmpm2 pm1 gr m vss sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xmpr1 vmid gr pr1 vss sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u           $ same path on the image side
Xmpr2 pr1 gr r vss sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* reference image of the divider: the same 90 fF on r as on m
XCr1 r vmid cap_cmim w=5.4772u l=5.4772u
XCr2 r vmid cap_cmim w=5.4772u l=5.4772u

* divider reset, on during the start-up hold
Xmrm a reset m vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xmrr vmid reset r vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* NMOS driver gate: Ibp into a 1/8 replica of mnx sets 40 uA in the driver
Xmbpc nb ibp vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
Xm6c nb vbnc n6 vss sg13_lv_nmos w=0.54u l=0.25u as=0.1836p ad=0.1836p ps=1.76u pd=1.76u        $ cascode as mnxc
Xm6 n6 nb vss vss sg13_lv_nmos w=0.54u l=0.18u as=0.1836p ad=0.1836p ps=1.76u pd=1.76u          $ one finger of mnx
XRb1 nb nbl1 vss rhigh w=0.5u l=100u b=0                                                   $ 1.6 MOhm with Ccp: 0.1 MHz corner
XRb2 nbl1 nbl2 vss rhigh w=0.5u l=100u b=0
XRb3 nbl2 nbl3 vss rhigh w=0.5u l=100u b=0
XRb4 nbl3 nbl4 vss rhigh w=0.5u l=100u b=0
XRb5 nbl4 nbl5 vss rhigh w=0.5u l=100u b=0
XRb6 nbl5 nd vss rhigh w=0.5u l=100u b=0
Xmrb nb reset nd vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u          $ holds nd at nb during the hold
XCcp nd g cap_cmim w=25.8199u l=25.8199u                                                  $ 1 pF: g to the NMOS gate, 20 x its Cgs

* X driver, cascoded both ways so the Z copies see the same Vds
Xmpx px g vdd vdd sg13_lv_pmos w=10u l=0.18u ng=8 as=2.275p ad=1.9p ps=16.14u pd=13.04u     $ 40 uA, short for a fast Miller pole
Xmpxc x vbpc px vdd sg13_lv_pmos w=10u l=0.25u ng=8 as=2.275p ad=1.9p ps=16.14u pd=13.04u
Xmnxc x vbnc nx vss sg13_lv_nmos w=4.32u l=0.25u ng=4 as=1.1448p ad=0.8208p ps=8.6u pd=5.84u
Xmnx nx nd vss vss sg13_lv_nmos w=4.32u l=0.18u ng=8 as=0.9828p ad=0.8208p ps=9.04u pd=7.36u   $ 8 fingers of m6

* compensation from the mirror's cascode source e4 to X (current-buffered Miller)
XCc e4 x cap_cmim w=8.944u l=8.944u                                                     $ 120 fF: margin with the drawn cell's wiring

* full-scale copies of the driver, cascoded as the driver
Xmnc nc nd vss vss sg13_lv_nmos w=4.32u l=0.18u ng=8 as=0.9828p ad=0.8208p ps=9.04u pd=7.36u    $ = mnx
Xmncc pdg vbnc nc vss sg13_lv_nmos w=4.32u l=0.25u ng=4 as=1.1448p ad=0.8208p ps=8.6u pd=5.84u
Xmpc pc g vdd vdd sg13_lv_pmos w=10u l=0.18u ng=8 as=2.275p ad=1.9p ps=16.14u pd=13.04u         $ = mpx
Xmpcc ndg vbpc pc vdd sg13_lv_pmos w=10u l=0.25u ng=8 as=2.275p ad=1.9p ps=16.14u pd=13.04u

* Z sources: the copies turned round by 1:1 cascoded mirrors, so Z = -I(X)
Xmpd pdm pdg vdd vdd sg13_lv_pmos w=15.44u l=0.5u ng=8 as=3.5126p ad=2.9336p ps=22.94u pd=18.48u    $ 0.5 um: match, pole near 0.1 GHz
Xmpdc pdg vbpc pdm vdd sg13_lv_pmos w=19.2u l=0.5u ng=8 as=4.368p ad=3.648p ps=27.64u pd=22.24u
Xmpz pzm pdg vdd vdd sg13_lv_pmos w=15.44u l=0.5u ng=8 as=3.5126p ad=2.9336p ps=22.94u pd=18.48u
Xmpzc z vbpc pzm vdd sg13_lv_pmos w=19.2u l=0.5u ng=8 as=4.368p ad=3.648p ps=27.64u pd=22.24u
Xmnd ndm ndg vss vss sg13_lv_nmos w=8.1u l=0.75u ng=8 as=1.8428p ad=1.539p ps=13.765u pd=11.14u    $ 0.75 um: low 1/f and match
Xmnz nzm ndg vss vss sg13_lv_nmos w=8.1u l=0.75u ng=8 as=1.8428p ad=1.539p ps=13.765u pd=11.14u
Xmndc ndg vbnc ndm vss sg13_lv_nmos w=16.2u l=0.75u ng=8 as=3.6855p ad=3.078p ps=23.89u pd=19.24u
Xmnzc z vbnc nzm vss sg13_lv_nmos w=16.2u l=0.75u ng=8 as=3.6855p ad=3.078p ps=23.89u pd=19.24u

.ends iccii
