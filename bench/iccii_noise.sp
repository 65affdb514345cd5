ICCII- noise at 8 MHz with the input conveyor's loads
.include $ROOT/circuit/dogif_core.spice

* supplies and bias fixtures
Vdd vdd 0 {vdd}
Vmid vmid 0 {vref}
Vbias vbias 0 {vdd}
Ibn vbias ibn 5u
Ibp ibp 0 5u

Vy y 0 dc {vref} ac 1
Xdut y x x z vmid ibn ibp 0 vdd 0 iccii

* X load R1
XR1 x vmid 0 rppd w=1u l=9.42u b=0
Cw_x x 0 10f

* Z into an ammeter at vmid. The transresistance only turns the current into a
* voltage for .noise and adds no noise of its own.
Vzm z vmid 0
Hz zsense 0 vzm 1

.control
* voltage noise at X, referred to Y
noise v(x) vy lin 1 8meg 8meg
let y_noise_nv = inoise_spectrum*1e9
echo "y_noise_nv = $&y_noise_nv"

* current noise leaving Z, which includes X's noise through R1
noise v(zsense) vy lin 1 8meg 8meg
let z_noise_pa = onoise_spectrum*1e12
echo "z_noise_pa = $&z_noise_pa"
.endc
.end
