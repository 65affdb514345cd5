DOGIF tone: pass gain at f0 in both ranges, with range_lo switched during the run
.include $ROOT/circuit/dogif_core.spice
.include $ROOT/circuit/dogif.spice
.include $ROOT/bench/fixture.inc

.param vdd=1.2 vref=0.6
* vmid is within 0.5% of its final value 25 us after the ramp at ss_cold (the buffer input filter),
* so the dividers are released at 28 us and the range changes at 30 us.
.param t_ramp=1u t_hold=28u t_high=30u t_on_hi=32u t_off_hi=38u t_low=39u t_on_lo=41u t_off_lo=53u amplitude=10u

* ramp in the low range, high range for the first tone, low range for the second
Vsupply vdd 0 DC {vdd} PWL(0 0 {t_ramp} {vdd})
Vrange range_drive 0 DC 0 PWL(0 0 {t_ramp} {vdd} {t_high} {vdd} {t_high + 1n} 0 {t_low} 0 {t_low + 1n} {vdd})
Vreset reset_drive 0 DC 0 PWL(0 0 {t_ramp} {vdd} {t_hold} {vdd} {t_hold + 1n} 0)

* gated tones, their frequencies set from the .ac runs
Iac ret iin DC 0 AC 1
Vtone_hi tone_hi 0 SIN(0 1 8meg)
Vtone_lo tone_lo 0 SIN(0 1 2meg)
Vgate_hi gate_hi 0 PWL(0 0 {t_on_hi} 0 {t_on_hi + 1n} 1 {t_off_hi} 1 {t_off_hi + 1n} 0)
Vgate_lo gate_lo 0 PWL(0 0 {t_on_lo} 0 {t_on_lo + 1n} 1 {t_off_lo} 1 {t_off_lo + 1n} 0)
Bmixer ret mixer I = {amplitude}*(v(tone_hi)*v(gate_hi) + v(tone_lo)*v(gate_lo))
Vmixer mixer iin 0

Xdogif iin iout vref range_lo reset vdd 0 dogif

.control
set wr_singlescale
set wr_vecnames
save i(vload) i(vmixer) v(gate_hi) v(gate_lo) v(vdd)

* high-range f0
ac dec 200 2meg 40meg
let response = mag(i(vload))
let slope = deriv(response)
meas ac tone_hi_hz when slope=0 fall=1
set tone_hi_level = "$&tone_hi_hz"
alter @vtone_hi[sin] = [ 0 1 $tone_hi_level ]

* low-range f0
op
let supply = v(vdd)
set supply_level = "$&supply"
alter @vrange[dc] = $supply_level
ac dec 200 500k 10meg
let response = mag(i(vload))
let slope = deriv(response)
meas ac tone_lo_hz when slope=0 fall=1
set tone_lo_level = "$&tone_lo_hz"
alter @vtone_lo[sin] = [ 0 1 $tone_lo_level ]

tran 2n 54u
let tone_hi_hz = 0*time + $tone_hi_level
let tone_lo_hz = 0*time + $tone_lo_level
wrdata tone.dat i(vload) i(vmixer) v(gate_hi) v(gate_lo) tone_hi_hz tone_lo_hz
.endc
.end
