DOGIF mid-rail buffer alone: output impedance and noise at vout
* The buffer runs from the real bias cells. The other mirror outputs feed diodes like the conveyors'.

Vdd vdd 0 {vdd}
Vhalf half 0 dc {vref} ac 1

* reference pin through the system's 10 kOhm
Rref half vref 10k

Xbias vbn vbp vdd 0 biasgen
Xmir vbn vbp ibn_in ibn_fb ibn_out ibn_mid ibp_in ibp_fb ibp_out vdd 0 biasmir
Xmid vref vmid vmid ibn_mid vdd 0 midbuf

* conveyor bias diodes
XDn1 ibn_in  ibn_in  0 0 sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XDn2 ibn_fb  ibn_fb  0 0 sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XDn3 ibn_out ibn_out 0 0 sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XDp1 ibp_in  ibp_in  vdd vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XDp2 ibp_fb  ibp_fb  vdd vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XDp3 ibp_out ibp_out vdd vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* vmid wiring and the conveyors' vmid gates, estimated
Cvmid vmid 0 100f

* 1 A test current into vmid, switched on for the impedance run only
Itest 0 vmid dc 0 ac 0

.control
op
let vmid_offset_mv = (v(vmid) - v(half))*1000
echo "vmid_offset_mv = $&vmid_offset_mv"

* noise at vmid with the source's 10 kOhm included
noise v(vmid) vhalf lin 7 2e6 8e6
setplot noise1
let density = onoise_spectrum*1e9
let vn_max = vecmax(density)
echo "vn_max_nv = $&vn_max"

save v(vmid)
alter @vhalf[acmag] = 0
alter @itest[acmag] = 1
ac lin 1 8e6 8e6
let zbuf = v(vmid)
let zbuf_mag = mag(zbuf)
let zbuf_real = real(zbuf)
echo "zbuf_8m_ohm = $&zbuf_mag"
echo "zbuf_re_8m_ohm = $&zbuf_real"
.endc
.end
