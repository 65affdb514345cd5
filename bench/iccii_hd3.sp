ICCII- follower linearity at 124 mV and 8 MHz
.include $ROOT/circuit/dogif_core.spice

.include $ROOT/bench/bias.inc

* the load line's diodes stand in for a second conveyor
XDload_n ibn_load ibn_load 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDload_p ibp_load ibp_load vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* Y from a tone through a 1 kOhm source
Vtone tone 0 dc {vref} sin({vref} 125.5m 8meg)
Rsource tone y 1k

Xdut y x x z vmid ibn_dut ibp_dut 0 vdd 0 iccii
.nodeset v(xdut.m)={vref} v(xdut.r)={vref} v(xdut.a)={vref}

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
