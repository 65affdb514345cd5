DOGIF bias mirror bank: output currents and their match
.include $ROOT/circuit/biasgen.spice

Vdd vdd 0 {vdd}

Xbias vbn vbp vdd 0 biasgen
Xmir vbn vbp ibn_in ibn_fb ibn_out ibn_mid ibp_in ibp_fb ibp_out vdd 0 biasmir

* every line into a conveyor's bias diode, through an ammeter
Vnin  ibn_in  dnin  0
Vnfb  ibn_fb  dnfb  0
Vnout ibn_out dnout 0
Vnmid ibn_mid dnmid 0
XDnin  dnin  dnin  0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDnfb  dnfb  dnfb  0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDnout dnout dnout 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDnmid dnmid dnmid 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vpin  dpin  ibp_in  0
Vpfb  dpfb  ibp_fb  0
Vpout dpout ibp_out 0
XDpin  dpin  dpin  vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XDpfb  dpfb  dpfb  vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XDpout dpout dpout vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

.control
op

* line currents in uA, sourced (ibn) and sunk (ibp)
let ibn_in_ua = i(vnin)*1e6
let ibn_fb_ua = i(vnfb)*1e6
let ibn_out_ua = i(vnout)*1e6
let ibn_mid_ua = i(vnmid)*1e6
let ibp_in_ua = i(vpin)*1e6
let ibp_fb_ua = i(vpfb)*1e6
let ibp_out_ua = i(vpout)*1e6
echo "ibn_in_ua = $&ibn_in_ua"
echo "ibn_fb_ua = $&ibn_fb_ua"
echo "ibn_out_ua = $&ibn_out_ua"
echo "ibn_mid_ua = $&ibn_mid_ua"
echo "ibp_in_ua = $&ibp_in_ua"
echo "ibp_fb_ua = $&ibp_fb_ua"
echo "ibp_out_ua = $&ibp_out_ua"

* worst deviation of any line from the mean of all seven
let line_mean = (ibn_in_ua + ibn_fb_ua + ibn_out_ua + ibn_mid_ua + ibp_in_ua + ibp_fb_ua + ibp_out_ua)/7
let worst = max(abs(ibn_in_ua - line_mean), abs(ibn_fb_ua - line_mean))
let worst = max(worst, abs(ibn_out_ua - line_mean))
let worst = max(worst, abs(ibn_mid_ua - line_mean))
let worst = max(worst, abs(ibp_in_ua - line_mean))
let worst = max(worst, abs(ibp_fb_ua - line_mean))
let worst = max(worst, abs(ibp_out_ua - line_mean))
let mir_dev_pct = 100*worst/line_mean
echo "line_mean_ua = $&line_mean"
echo "mir_dev_pct = $&mir_dev_pct"
.endc
.end
