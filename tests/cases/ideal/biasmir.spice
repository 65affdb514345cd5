* Bias mirror stand-in: every output a resistor to its rail
.subckt biasmir vbn vbp ibn_in ibn_fb ibn_out ibn_mid ibp_in ibp_fb ibp_out vdd vss
Rn_in ibn_in vss 100k
Rn_fb ibn_fb vss 100k
Rn_out ibn_out vss 100k
Rn_mid ibn_mid vss 100k
Rp_in ibp_in vdd 100k
Rp_fb ibp_fb vdd 100k
Rp_out ibp_out vdd 100k
Rsupply vdd vss 30k
Cbias_n vbn vss 10f
Cbias_p vbp vss 10f
.ends biasmir
