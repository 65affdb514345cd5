ICCII- noise at 8 MHz with the input conveyor's loads
.include $ROOT/circuit/dogif_core.spice

.include $ROOT/bench/bias.inc

* the load line's diodes stand in for a second conveyor
XDload_n ibn_load ibn_load 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDload_p ibp_load ibp_load vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

Vy y 0 dc {vref} ac 1
Xdut y x x z vmid ibn_dut ibp_dut 0 vdd 0 iccii
.nodeset v(xdut.m)={vref} v(xdut.r)={vref} v(xdut.a)={vref}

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
