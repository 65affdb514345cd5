ICCII- follower linearity at 124 mV and 8 MHz
.include $ROOT/circuit/dogif_core.spice

* supplies and bias fixtures
Vdd vdd 0 {vdd}
Vmid vmid 0 {vref}
Vbias vbias 0 {vdd}
Ibn vbias ibn 5u
Ibp ibp 0 5u

* Y from a tone through a 1 kOhm source
Vtone tone 0 dc {vref} sin({vref} 125.5m 8meg)
Rsource tone y 1k

Xdut y x x z vmid ibn ibp 0 vdd 0 iccii

* X load R1
XR1 x vmid 0 rppd w=1u l=9.42u b=0
Cw_x x 0 10f

* Z into n2: 8 pF and R3
XC2 z 0 cap_cmim w=73.03u l=73.03u
XR3a z r3a 0 rppd w=1u l=9.42u b=0
XR3b r3a r3b 0 rppd w=1u l=9.42u b=0
XR3c r3b r3c 0 rppd w=1u l=9.42u b=0
XR3d r3c r3d 0 rppd w=1u l=9.42u b=0
XR3e r3d vmid 0 rppd w=1u l=9.42u b=0
Cw_n2 z 0 20f

.control
save v(y) v(x)

* eight periods to settle, then twelve whole periods on a 0.25 ns grid
tran 0.25n 2.5u 1u 0.25n
linearize v(y) v(x)
set wr_singlescale
set wr_vecnames
wrdata iccii_hd3.dat v(x)

meas tran y_max max v(y)
meas tran y_min min v(y)
meas tran x_max max v(x)
meas tran x_min min v(x)
let y_peak_mv = (y_max - y_min)/2*1e3
let x_peak_mv = (x_max - x_min)/2*1e3
echo "y_peak_mv = $&y_peak_mv"
echo "x_peak_mv = $&x_peak_mv"
.endc
.end
