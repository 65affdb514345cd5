DOGIF ac: centre frequency, Q and centre gain in both ranges
.include $ROOT/circuit/dogif_core.spice
.include $ROOT/circuit/dogif.spice
.include $ROOT/bench/fixture.inc

.param vdd=1.2 vref=0.6

Vsupply vdd 0 {vdd}
Vrange range_drive 0 0
Vreset reset_drive 0 0
Iac ret iin DC 0 AC 1
Xdogif iin iout vref range_lo reset vdd 0 dogif

* Divider nodes start at mid-rail, where the reset leaves them; source stepping then finds the DC point.
.nodeset v(xdogif.xcore.xin.m)={vref} v(xdogif.xcore.xin.r)={vref} v(xdogif.xcore.xin.a)={vref} v(xdogif.xcore.xfb.m)={vref} v(xdogif.xcore.xfb.r)={vref} v(xdogif.xcore.xfb.a)={vref} v(xdogif.xcore.xout.m)={vref} v(xdogif.xcore.xout.r)={vref} v(xdogif.xcore.xout.a)={vref}

* off-unit probes, AC only in the plate run
Iplate_c1u1 0 xdogif.xcore.c1u1 DC 0 AC 0
Iplate_c1u2 0 xdogif.xcore.c1u2 DC 0 AC 0
Iplate_c1u3 0 xdogif.xcore.c1u3 DC 0 AC 0
Iplate_c2u1 0 xdogif.xcore.c2u1 DC 0 AC 0
Iplate_c2u2 0 xdogif.xcore.c2u2 DC 0 AC 0
Iplate_c2u3 0 xdogif.xcore.c2u3 DC 0 AC 0

.control
set wr_singlescale
set wr_vecnames
save i(vload) v(vdd) v(xdogif.xcore.c1u1) v(xdogif.xcore.c1u2) v(xdogif.xcore.c1u3)
+ v(xdogif.xcore.c2u1) v(xdogif.xcore.c2u2) v(xdogif.xcore.c2u3) v(xdogif.vmid)
+ v(xdogif.xcore.xin.a) v(xdogif.xcore.xin.m) v(xdogif.xcore.xin.r)
+ v(xdogif.xcore.xfb.a) v(xdogif.xcore.xfb.m) v(xdogif.xcore.xfb.r)
+ v(xdogif.xcore.xout.a) v(xdogif.xcore.xout.m) v(xdogif.xcore.xout.r)

* high range
ac dec 200 1meg 200meg
wrdata ac_hi.dat i(vload)

* off-unit plates at the high-range operating point
op
let plate_c1_v = (v(xdogif.xcore.c1u1) + v(xdogif.xcore.c1u2) + v(xdogif.xcore.c1u3))/3
let plate_c2_v = (v(xdogif.xcore.c2u1) + v(xdogif.xcore.c2u2) + v(xdogif.xcore.c2u3))/3
let supply = v(vdd)
set supply_level = $&supply
echo "plate_c1_v = $&plate_c1_v"
echo "plate_c2_v = $&plate_c2_v"

* divider balance held by the pseudo-resistors at DC, as the divider bench reads it after the hold
let dc_xin = 1e3*((v(xdogif.xcore.xin.a) - v(xdogif.xcore.xin.m)) - (v(xdogif.vmid) - v(xdogif.xcore.xin.r)))
let dc_xfb = 1e3*((v(xdogif.xcore.xfb.a) - v(xdogif.xcore.xfb.m)) - (v(xdogif.vmid) - v(xdogif.xcore.xfb.r)))
let dc_xout = 1e3*((v(xdogif.xcore.xout.a) - v(xdogif.xcore.xout.m)) - (v(xdogif.vmid) - v(xdogif.xcore.xout.r)))
let divider_dc_mv = max(max(abs(dc_xin), abs(dc_xfb)), abs(dc_xout))
echo "divider_dc_mv = $&divider_dc_mv"

* Off conductance from 1 A into every plate at 1 mHz. The 8 pF units are open
* there, and equal drive leaves no current between plates of one capacitor.
alter @iac[acmag] = 0
alter @iplate_c1u1[acmag] = 1
alter @iplate_c1u2[acmag] = 1
alter @iplate_c1u3[acmag] = 1
alter @iplate_c2u1[acmag] = 1
alter @iplate_c2u2[acmag] = 1
alter @iplate_c2u3[acmag] = 1
ac lin 1 1m 1m
let off_c1_us = 1e6*real(1/v(xdogif.xcore.c1u1) + 1/v(xdogif.xcore.c1u2) + 1/v(xdogif.xcore.c1u3))
let off_c2_us = 1e6*real(1/v(xdogif.xcore.c2u1) + 1/v(xdogif.xcore.c2u2) + 1/v(xdogif.xcore.c2u3))
echo "off_c1_us = $&off_c1_us"
echo "off_c2_us = $&off_c2_us"

* low range
alter @iplate_c1u1[acmag] = 0
alter @iplate_c1u2[acmag] = 0
alter @iplate_c1u3[acmag] = 0
alter @iplate_c2u1[acmag] = 0
alter @iplate_c2u2[acmag] = 0
alter @iplate_c2u3[acmag] = 0
alter @iac[acmag] = 1
alter @vrange[dc] = $supply_level
ac dec 200 250k 50meg
wrdata ac_lo.dat i(vload)
.endc
.end
