DOGIF range switch bank: unit on-resistance, off admittance at the plate, gate timing

Vdd vdd 0 {vdd}

* range_lo from a driver with 1 ns edges through 500 Ohm
Vrange rdrive 0 dc {vdd} pulse(0 {vdd} 10n 1n 1n 30n 80n)
Rrange rdrive range_lo 500

Xsw c1u1 c1u2 c1u3 c2u1 c2u2 c2u3 c1f c2f range_lo vdd 0 swbank

* 1 A test currents into one switched and one fixed plate
Ion1 0 c1u1 dc 0 ac 1
Ion2 0 c1f dc 0 ac 1

* the three switched plates of C2 held at 0 V, where an off unit leaks most
Vp1 c2u1 0 dc 0 ac 1
Vp2 c2u2 0 dc 0 ac 1
Vp3 c2u3 0 dc 0 ac 1
Vq2 c1u2 0 0
Vq3 c1u3 0 0
Ic2f 0 c2f 0

* a plain 100 Ohm as the thermal noise reference
Inref 0 nref dc 0 ac 1
Rnref nref 0 100

.control
* on state, range_lo high
ac lin 1 8e6 8e6
let ron = real(v(c1u1))
let ron_fixed = real(v(c1f))
echo "ron_ohm = $&ron"
echo "ron_fixed_ohm = $&ron_fixed"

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

* off state, range_lo low
alter @vrange[dc] = 0
alter @ion1[acmag] = 0
alter @ion2[acmag] = 0
ac lin 1 8e6 8e6
let yoff = -(i(vp1) + i(vp2) + i(vp3))
let goff = real(yoff)*1e6
let coff = imag(yoff)/(2*pi*8e6)*1e15
echo "goff_us = $&goff"
echo "coff_ff = $&coff"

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
