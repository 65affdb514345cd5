DOGIF mid-rail buffer loop, Tian probe between vmid and the buffer's sense pin
.include $ROOT/circuit/dogif_core.spice
.include $ROOT/bench/fixture.inc

Vdd vdd 0 {vdd}
Vrange range_drive 0 0

Xcore iin iout vref range_lo n1 x_in x_fb x_out x_in x_fb x_out
+ n1 x_out iin vmid vmid_fb vdd 0 dogif_core

* Tian probe, voltage injection first
Vprobe vmid_fb vmid dc 0 ac 1
Iprobe 0 vmid dc 0 ac 0

* vmid start for the operating point, which otherwise fails at ss_cold
.nodeset v(vmid)={vref} v(vmid_fb)={vref}

.control
save v(vmid) v(vmid_fb) vprobe#branch
ac dec 40 1k 2g
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1k 2g

* return ratio from the two injections
let tv = -ac1.v(vmid)/ac1.v(vmid_fb)
let ti = (1 + i(vprobe))/(-i(vprobe))
let loop = (tv*ti - 1)/(tv + ti + 2)
let loopmag = mag(loop)
let loopphase = cph(loop)*180/pi

* unity crossings, counted point by point
let crossings = 0
let k = 1
let points = length(loopmag)
while k < points
  if (loopmag[k-1] - 1)*(loopmag[k] - 1) <= 0
    let crossings = crossings + 1
  end
  let k = k + 1
end
echo "pm_crossings = $&crossings"

* Only a single crossing gives a margin, so any other count leaves pm_deg unprinted.
if crossings = 1
  meas ac f_unity when loopmag=1 cross=1
  meas ac phase_unity find loopphase at=f_unity
  let pm = 180 + phase_unity
  let fu_mhz = f_unity/1e6
  echo "pm_deg = $&pm"
  echo "f_unity_mhz = $&fu_mhz"
end

* output impedance at vmid, 1 A injected with the loop closed
let zout = v(vmid)
let zout_mag = mag(zout)
let zout_real = real(zout)
meas ac zout_8m_ohm find zout_mag at=8e6
meas ac zout_re_8m_ohm find zout_real at=8e6
.endc
.end
