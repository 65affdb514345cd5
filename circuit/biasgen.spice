* DOGIF bias generator: beta multiplier, about 5 uA a branch at tt
.subckt biasgen vbn vbp vdd vss

* NMOS pair, 1 : 4, moderate inversion at 5 uA
* Long L keeps the error from the two branches' unequal drain voltages near 5%.
XN1  vbn vbn vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XN2a vbp vbn rs  vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XN2b vbp vbn rs  vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XN2c vbp vbn rs  vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XN2d vbp vbn rs  vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* PMOS mirror, 1 : 1, same unit as the PMOS outputs of the bias mirror
XP3 vbp vbp vdd vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XP4 vbn vbp vdd vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* source resistor, seven filter resistor units in series
* The current then follows 1/R of the filter's own rppd, so the conveyors' gm tracks it.
XRa rs  ra  vss rppd w=1u l=9.42u b=0
XRb ra  rb  vss rppd w=1u l=9.42u b=0
XRc rb  rc  vss rppd w=1u l=9.42u b=0
XRd rc  rd  vss rppd w=1u l=9.42u b=0
XRe rd  re  vss rppd w=1u l=9.42u b=0
XRf re  rf  vss rppd w=1u l=9.42u b=0
XRg rf  vss vss rppd w=1u l=9.42u b=0

* start-up
* The weak pull-up holds kick high while vbn is low, and kick pulls vbp down to start the loop.
* Once running, XS2 copies the branch current and holds kick near vss, so only XS1's trickle
* of about 0.5 uA remains.
XS1 kick vss vdd vdd sg13_lv_pmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS2 kick vbn vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XS3 vbp kick vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire load estimates
Cw_vbn vbn vss 5f
Cw_vbp vbp vss 5f
.ends biasgen
