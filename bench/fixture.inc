* DOGIF bench fixture: mid-rail, mixer model, next stage and range driver

* Set to 1 to return the mixer and the next stage through the vref feed instead of the stiff node.
.param return_through_vref = 0

* stiff mid-rail node, following the supply
Emid mid 0 vdd 0 {vref/vdd}

* system reference into the vref pin
Rvref mid vref 10k

* signal return
Rreturn_mid ret mid {return_through_vref > 0.5 ? 1T : 1m} noisy=0
Rreturn_vref ret vref {return_through_vref > 0.5 ? 1m : 1T} noisy=0

* mixer output, 200 kOhm and 0.2 pF as standard
.param mixer_r=200k mixer_c=0.2p
Rmixer iin ret {mixer_r} noisy=0
Cmixer iin ret {mixer_c}

* next stage, through the output ammeter
Vload iout load 0
Rload load ret 2k noisy=0
Cload load ret 1p

* range_lo and reset drivers
Rrange range_drive range_lo 500
Rreset reset_drive reset 500
