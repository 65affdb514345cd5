* DOGIF: the core with each conveyor's sense pin on its X and the filter loop closed
.subckt dogif iin iout vref range_lo reset vdd vss
Xcore iin iout vref range_lo reset n1 x_in x_fb x_out x_in x_fb x_out
+ n1 x_out iin vmid vmid vdd vss dogif_core
.ends dogif
