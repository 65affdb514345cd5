DOGIF known answer: ideal conveyors and nominal passives around the bench fixture, high range
.include ../../bench/fixture.inc

.param vdd=1.2 vref=0.6

.subckt ideal_conveyor y x z vmid
Bfollow drive 0 V = 2*v(vmid) - v(y)
Vsense x drive 0
Fcopy 0 z Vsense 1
.ends ideal_conveyor

.subckt dogif iin iout vref range_lo reset vdd vss
Xin  n1    x_in  iin  vmid ideal_conveyor
Xfb  x_out x_fb  n1   vmid ideal_conveyor
Xout iin   x_out iout vmid ideal_conveyor
Ebuffer vmid 0 vref 0 1
R1 x_in  vmid 2.49k
R2 x_fb  vmid 2.49k
R3 iin   vmid 12.4k
R4 x_out vmid 12.4k
C1 n1  0 8p
C2 iin 0 8p
.ends dogif

Vsupply vdd 0 {vdd}
Vrange range_drive 0 0
Vreset reset_drive 0 0
Iac ret iin DC 0 AC 1
Xdogif iin iout vref range_lo reset vdd 0 dogif

.control
set wr_singlescale
set wr_vecnames
ac dec 200 1meg 100meg
wrdata ac_hi.dat i(vload)

* the decks' own f0 search, for comparison with the package
let response = mag(i(vload))
let slope = deriv(response)
meas ac tone_hz when slope=0 fall=1
.endc
.end
