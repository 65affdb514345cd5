ICCII- polarity and DC gains with the input conveyor's loads
.include $ROOT/circuit/dogif_core.spice

* supplies and bias fixtures
Vdd vdd 0 {vdd}
Vmid vmid 0 {vref}
Vbias vbias 0 {vdd}
Ibn vbias ibn 5u
Ibp ibp 0 5u

Vy y ystep {vref}
Vstep ystep 0 0
Xdut y x x z vmid ibn ibp 0 vdd 0 iccii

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
