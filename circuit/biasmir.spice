* DOGIF bias mirror bank: 5 uA to each conveyor and to the mid-rail buffer
.subckt biasmir vbn vbp ibn_in ibn_fb ibn_out ibn_mid ibp_in ibp_fb ibp_out vdd vss

* gate line filters
* They roll the generator's own noise off the lines above a few MHz.
XCn vbn vss cap_cmim w=51.6u l=51.6u
XCp vdd vbp cap_cmim w=51.6u l=51.6u

* PMOS outputs, one generator PMOS unit each, sourcing into the cells' NMOS diodes
XPin  ibn_in  vbp vdd vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XPfb  ibn_fb  vbp vdd vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XPout ibn_out vbp vdd vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XPmid ibn_mid vbp vdd vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* NMOS outputs, one generator NMOS unit each, sinking from the cells' PMOS diodes
XNin  ibp_in  vbn vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNfb  ibp_fb  vbn vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNout ibp_out vbn vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* wire load estimates, gate lines along the bank
.ends biasmir
