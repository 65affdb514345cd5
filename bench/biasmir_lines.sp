DOGIF bias mirror lines: each output into a load like its conveyor's bias diode
* The generator stays a schematic, and the drawn mirror bank is the cell under test.
.include $ROOT/circuit/biasgen.spice

.param vdd=1.2

* supply ramp from zero, so the generator starts as it does at power-up
Vdd vdd 0 pwl(0 0 10u {vdd})
Xbias vbn vbp vdd 0 biasgen
Xmir vbn vbp ibn_in ibn_fb ibn_out ibn_mid ibp_in ibp_fb ibp_out vdd 0 biasmir
* conveyor bias diodes, each behind an ammeter
Vn1 ibn_in dn1 0
Vn2 ibn_fb dn2 0
Vn3 ibn_out dn3 0
XDn1 dn1 dn1 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDn2 dn2 dn2 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDn3 dn3 dn3 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vp1 dp1 ibp_in 0
Vp2 dp2 ibp_fb 0
Vp3 dp3 ibp_out 0
XDp1 dp1 dp1 vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XDp2 dp2 dp2 vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XDp3 dp3 dp3 vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* mid-rail buffer's bias diode
XDm ibn_mid ibn_mid 0 0 sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
save vn1#branch vn2#branch vn3#branch vp1#branch vp2#branch vp3#branch
tran 50n 40u
meas tran in1 find vn1#branch at=40u
meas tran in2 find vn2#branch at=40u
meas tran in3 find vn3#branch at=40u
meas tran ip1 find vp1#branch at=40u
meas tran ip2 find vp2#branch at=40u
meas tran ip3 find vp3#branch at=40u
compose sources values $&in1 $&in2 $&in3
compose sinks values $&ip1 $&ip2 $&ip3
let source_spread = 100*vecmax(abs(sources/mean(sources) - 1))
let sink_spread = 100*vecmax(abs(sinks/mean(sinks) - 1))
let ibn_ua = 1e6*mean(sources)
let ibp_ua = 1e6*mean(sinks)
echo "ibn_ua = $&ibn_ua"
echo "ibp_ua = $&ibp_ua"
echo "ibn_spread_pct = $&source_spread"
echo "ibp_spread_pct = $&sink_spread"
compose spreads values $&source_spread $&sink_spread
let spread_pct = vecmax(spreads)
echo "spread_pct = $&spread_pct"
.endc
.end
