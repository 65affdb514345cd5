DOGIF mid-rail buffer loop, Tian probe between vmid and the buffer's sense pin
.include $ROOT/circuit/dogif_core.spice
.include $ROOT/bench/fixture.inc

Vdd vdd 0 {vdd}
Vrange range_drive 0 0
Vreset reset_drive 0 0

Xcore iin iout vref range_lo reset n1 x_in x_fb x_out x_in x_fb x_out
+ n1 x_out iin vmid vmid_fb vdd 0 dogif_core

* Divider nodes start at mid-rail, where the reset leaves them; source stepping then finds the DC point.
.nodeset v(xcore.xin.m)={vref} v(xcore.xin.r)={vref} v(xcore.xin.a)={vref} v(xcore.xfb.m)={vref} v(xcore.xfb.r)={vref} v(xcore.xfb.a)={vref} v(xcore.xout.m)={vref} v(xcore.xout.r)={vref} v(xcore.xout.a)={vref}

* Tian probe, voltage injection first
Vprobe vmid_fb vmid dc 0 ac 1
Iprobe 0 vmid dc 0 ac 0

* vmid start for the operating point, which otherwise fails at ss_cold
.nodeset v(vmid)={vref} v(vmid_fb)={vref}

.control
set wr_singlescale
set wr_vecnames
save v(vmid) v(vmid_fb) i(vprobe)
ac dec 40 1k 2g
wrdata midloop_voltage.dat v(vmid) v(vmid_fb)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1k 2g
wrdata midloop_current.dat i(vprobe) v(vmid)
.endc
.end
