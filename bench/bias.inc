* DOGIF block-bench fixture: the conveyors' bias and vmid from the real cells
* The conveyor benches use the lines ibn_dut/ibp_dut and ibn_load/ibp_load; the spare
* conveyor line feeds diodes like a conveyor's own. The cells' own files are included so
* that a configuration listing only iccii still finds them.
.include $ROOT/circuit/biasgen.spice
.include $ROOT/circuit/biasmir.spice
.include $ROOT/circuit/midbuf.spice

Vdd vdd 0 {vdd}
Vhalf half 0 {vref}
Rref half vref 10k

Xbias vbn vbp vdd 0 biasgen
Xmir vbn vbp ibn_dut ibn_load ibn_spare ibn_mid ibp_dut ibp_load ibp_spare vdd 0 biasmir
Xmid vref vmid vmid ibn_mid vdd 0 midbuf
XDspare_n ibn_spare ibn_spare 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDspare_p ibp_spare ibp_spare vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
