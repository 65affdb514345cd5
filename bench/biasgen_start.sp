DOGIF bias start-up from zero supply, fast and slow ramps
* The generator and the mirror bank feed diodes like the conveyors' and the buffer's.

.param tramp=10u
Vdd vdd 0 pwl(0 0 {tramp} {vdd})

Xbias vbn vbp vdd 0 biasgen
Xmir vbn vbp ibn_in ibn_fb ibn_out ibn_mid ibp_in ibp_fb ibp_out vdd 0 biasmir

* loads, with ammeters on one output of each kind
Vmid ibn_mid nmid 0
XDnm nmid    nmid    0 0 sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDn1 ibn_in  ibn_in  0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDn2 ibn_fb  ibn_fb  0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDn3 ibn_out ibn_out 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vout pout ibp_out 0
XDp1 ibp_in  ibp_in  vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XDp2 ibp_fb  ibp_fb  vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XDp3 pout    pout    vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

.control
save vdd#branch vmid#branch vout#branch

* fast ramp, 10 us from zero
tran 20n 60u
let isrc = vmid#branch
let isink = vout#branch
meas tran isrc_end find isrc at=60u
meas tran isink_end find isink at=60u
let err = abs(isrc/isrc_end - 1)
meas tran t_fast when err=0.02 cross=LAST
let t_settle_fast_us = t_fast*1e6
let ibn_fast_ua = isrc_end*1e6
let ibp_fast_ua = isink_end*1e6
echo "ibn_fast_ua = $&ibn_fast_ua"
echo "ibp_fast_ua = $&ibp_fast_ua"
echo "t_settle_fast_us = $&t_settle_fast_us"

* slow ramp, 1 ms from zero
alterparam tramp=1m
reset
tran 1u 1.2m
let isrc = vmid#branch
meas tran isrc_slow_end find isrc at=1.2m
let err = abs(isrc/isrc_slow_end - 1)
meas tran t_slow when err=0.02 cross=LAST
let t_settle_slow_us = t_slow*1e6
let ibn_slow_ua = isrc_slow_end*1e6
echo "ibn_slow_ua = $&ibn_slow_ua"
echo "t_settle_slow_us = $&t_settle_slow_us"
let idd_ua = -vdd#branch[length(vdd#branch)-1]*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
