DOGIF range switch bank: unit on-resistance and lead, off admittance at the plate, gate timing

Vdd vdd 0 {vdd}

* range_lo from a driver with 1 ns edges through 500 Ohm
Vrange rdrive 0 dc {vdd} pulse(0 {vdd} 10n 1n 1n 30n 80n)
Rrange rdrive range_lo 500

Xsw c1u1 c1u2 c1u3 c2u1 c2u2 c2u3 c1f c2f range_lo vdd 0 swbank

* 1 A test currents into the plates of C1 and the fixed plate of C2
Ion1 0 c1u1 dc 0 ac 1
Ion2 0 c1u2 dc 0 ac 1
Ion3 0 c1u3 dc 0 ac 1
Ionf 0 c1f dc 0 ac 1
Ic2f 0 c2f dc 0 ac 1

* the three switched plates of C2 driven from voltage sources, so that the off state
* can be read with the plate at 0 V and at either peak of the signal
Vp1 c2u1 0 dc 0 ac 1
Vp2 c2u2 0 dc 0 ac 1
Vp3 c2u3 0 dc 0 ac 1

* one R1 unit, as in the core
Ir1 0 r1 dc 0 ac 1
XR1 r1 0 0 rppd w=1u l=9.42u b=0

* a plain 100 Ohm as the thermal noise reference
Inref 0 nref dc 0 ac 1
Rnref nref 0 100

.control
* on state, range_lo high
ac lin 1 8e6 8e6
let r1_ohm = real(v(r1))
let ron = real(v(c1u1))
let ron_c1 = max(max(real(v(c1u1)), real(v(c1u2))), real(v(c1u3)))
let ron_c2 = max(max(real(1/(-i(vp1))), real(1/(-i(vp2)))), real(1/(-i(vp3))))
let ron_switched = max(ron_c1, ron_c2)
let ron_fixed = max(real(v(c1f)), real(v(c2f)))
echo "r1_ohm = $&r1_ohm"
echo "ron_ohm = $&ron"
echo "ron_switched_ohm = $&ron_switched"
echo "ron_fixed_ohm = $&ron_fixed"

* Lead at the f0 of the range in which a unit conducts. With w0 = 1/(R1 C), the
* always-on unit gives Ron/R1 at f0, and a switched unit, one of four equal units
* at f0/4, gives Ron/(4 R1).
let lead_fixed_rad = ron_fixed/r1_ohm
let lead_switched_rad = ron_switched/(4*r1_ohm)
echo "lead_fixed_rad = $&lead_fixed_rad"
echo "lead_switched_rad = $&lead_switched_rad"

* The on switch must show the thermal noise of its Ron, so we compare it with the reference resistor.
set ron_value = "$&ron"
noise v(c1u1) ion1 lin 1 8e6 8e6
setplot noise1
let vn = onoise_spectrum
set vn_switch = "$&vn"
noise v(nref) inref lin 1 8e6 8e6
let vn = onoise_spectrum
let noise_ratio = ($vn_switch^2/$ron_value)/(vn^2/100)
echo "switch_noise_ratio = $&noise_ratio"

* off state, range_lo low, plate at 0 V
alter @vrange[dc] = 0
alter @ion1[acmag] = 0
alter @ion2[acmag] = 0
alter @ion3[acmag] = 0
alter @ionf[acmag] = 0
alter @ic2f[acmag] = 0
alter @ir1[acmag] = 0
ac lin 1 8e6 8e6
let yoff = -(i(vp1) + i(vp2) + i(vp3))
let goff = real(yoff)*1e6
let coff = imag(yoff)/(2*pi*8e6)*1e15
echo "goff_us = $&goff"
echo "coff_ff = $&coff"

* off state at the signal's peaks, 137 mV either side of the resting plate
alter vp1 dc = -0.14
alter vp2 dc = -0.14
alter vp3 dc = -0.14
ac lin 1 8e6 8e6
let goff_neg = -real(i(vp1) + i(vp2) + i(vp3))*1e6
echo "goff_neg_us = $&goff_neg"
alter vp1 dc = 0.14
alter vp2 dc = 0.14
alter vp3 dc = 0.14
ac lin 1 8e6 8e6
let goff_pos = -real(i(vp1) + i(vp2) + i(vp3))*1e6
echo "goff_pos_us = $&goff_pos"
alter vp1 dc = 0
alter vp2 dc = 0
alter vp3 dc = 0

* gate timing from the range_lo pin
tran 20p 90n
let supply = vecmax(v(vdd))
let level_mid = supply/2
let level_high = 0.9*supply
let level_low = 0.1*supply
meas tran t_on trig v(range_lo) val=$&level_mid rise=1 targ v(xsw.gate) val=$&level_high rise=1
meas tran t_off trig v(range_lo) val=$&level_mid fall=1 targ v(xsw.gate) val=$&level_low fall=1
let t_gate_on_ns = t_on*1e9
let t_gate_off_ns = t_off*1e9
echo "t_gate_on_ns = $&t_gate_on_ns"
echo "t_gate_off_ns = $&t_gate_off_ns"
.endc
.end
