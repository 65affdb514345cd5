ICCII- block characterisation with the input conveyor's loads
.include $ROOT/circuit/dogif_core.spice

.include $ROOT/bench/bias.inc

* the load line's diodes stand in for a second conveyor
XDload_n ibn_load ibn_load 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDload_p ibp_load ibp_load vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* conveyor, Tian probe between x and xs
Xdut y x xs z vmid ibn_dut ibp_dut 0 vdd 0 iccii
.nodeset v(xdut.m)={vref} v(xdut.r)={vref} v(xdut.a)={vref}
Vprobe x xs dc 0 ac 0
Iprobe 0 x dc 0 ac 0
Vy y 0 dc {vref} ac 0

* X load R1 through an ammeter, with an injection source for rx
Vr1 x xr 0
XR1 xr vmid 0 rppd w=1u l=9.42u b=0
Ix 0 x dc 0 ac 0
Cw_x x 0 10f

* Z into n2: 8 pF and R3, with a series source for rz
Vzm z zm 0
Vzac zm n2 dc 0 ac 0
XC2 n2 0 cap_cmim w=73.03u l=73.03u
XR3a n2 r3a 0 rppd w=1u l=9.42u b=0
XR3b r3a r3b 0 rppd w=1u l=9.42u b=0
XR3c r3b r3c 0 rppd w=1u l=9.42u b=0
XR3d r3c r3d 0 rppd w=1u l=9.42u b=0
XR3e r3d vmid 0 rppd w=1u l=9.42u b=0
Cw_n2 n2 0 20f

.control
save v(y) v(x) v(xs) v(z) i(vdd) i(vr1) i(vzm) i(vprobe)
op
let idd_ua = -i(vdd)*1e6
echo "idd_ua = $&idd_ua"

* Y to Z at 100 kHz and 8 MHz
alter vy acmag=1
ac lin 1 100k 100k
let ai = real(i(vzm)/(-i(vr1)))
echo "ai = $&ai"
ac lin 1 8meg 8meg
let lag_8m_rad = -ph(i(vzm)/v(y))
let x_lag_8m_rad = -ph(-v(x)/v(y))
echo "lag_8m_rad = $&lag_8m_rad"
echo "x_lag_8m_rad = $&x_lag_8m_rad"
ac lin 1 2meg 2meg
let lag_2m_rad = -ph(i(vzm)/v(y))
echo "lag_2m_rad = $&lag_2m_rad"
alter vy acmag=0

* X resistance
alter ix acmag=1
ac lin 1 100k 100k
let rx_ohm = real(v(x)/(1 - i(vr1)))
echo "rx_ohm = $&rx_ohm"
alter ix acmag=0

* Z output resistance
alter vzac acmag=1
ac lin 1 100k 100k
let rz_mohm = real(-v(z)/i(vzm))/1e6
echo "rz_mohm = $&rz_mohm"
alter vzac acmag=0

* follower loop by Tian's double injection
alter vprobe acmag=1
ac dec 40 10k 20g
set voltage_run = $curplot
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10k 20g
let vx1 = {$voltage_run}.v(x)
let ip1 = {$voltage_run}.i(vprobe)
let vx2 = v(x)
let ip2 = i(vprobe)
let loop = -1/(1 - 1/(2*(ip1*vx2 - vx1*ip2) + vx1 + ip2))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let above = loop_db gt 0
let steps = length(above)
let pm_crossings = mean(abs(above[1,steps-1] - above[0,steps-2]))*(steps-1)
meas ac f_unity_hz when loop_db=0 cross=1
meas ac phase_unity find loop_deg when loop_db=0 cross=1
let pm_deg = 180 + phase_unity

echo "pm_crossings = $&pm_crossings"
if pm_crossings = 1
  echo "pm_deg = $&pm_deg"
  let fu_mhz = f_unity_hz/1e6
  echo "fu_mhz = $&fu_mhz"
end
.endc
.end
