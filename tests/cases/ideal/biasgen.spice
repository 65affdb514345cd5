* Bias generator stand-in: two dividers from the supply
.subckt biasgen vbn vbp vdd vss
Rn_top vdd vbn 30k
Rn_bottom vbn vss 10k
Rp_top vdd vbp 10k
Rp_bottom vbp vss 30k
.ends biasgen
