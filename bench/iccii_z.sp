ICCII- polarity and DC gains with the input conveyor's loads
.include $ROOT/circuit/dogif_core.spice

.include $ROOT/bench/bias.inc

* the load line's diodes stand in for a second conveyor
XDload_n ibn_load ibn_load 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDload_p ibp_load ibp_load vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

Vy y ystep {vref}
Vstep ystep 0 0
Xdut y x x z vmid ibn_dut ibp_dut 0 vdd 0 iccii
.nodeset v(xdut.m)={vref} v(xdut.r)={vref} v(xdut.a)={vref}

* X load R1 through an ammeter, and the forcing source
Vr1 x xr 0
XR1 xr vmid 0 rppd w=1u l=9.42u b=0
Ix 0 x 0

* Z into n2 through an ammeter: 8 pF and R3
Vzm z n2 0
XC2 n2 0 cap_cmim w=73.03u l=73.03u
XR3a n2 r3a 0 rppd w=1u l=9.42u b=0
XR3b r3a r3b 0 rppd w=1u l=9.42u b=0
XR3c r3b r3c 0 rppd w=1u l=9.42u b=0
XR3d r3c r3d 0 rppd w=1u l=9.42u b=0
XR3e r3d vmid 0 rppd w=1u l=9.42u b=0

.control
save v(x) v(y) i(vr1) i(vzm)

* minus and plus 10 uA forced into X
dc ix -10u 10u 20u
let entering = 20u - (i(vr1)[1] - i(vr1)[0])
let z_gain = (i(vzm)[1] - i(vzm)[0])/entering
echo "z_gain = $&z_gain"

* Y stepped 50 mV either side of mid-rail
dc vstep -0.05 0.05 0.1
let x_gain = (v(x)[1] - v(x)[0])/(v(y)[1] - v(y)[0])
echo "x_gain = $&x_gain"
.endc
.end
