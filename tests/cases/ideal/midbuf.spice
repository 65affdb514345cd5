* Mid-rail buffer stand-in: noiseless low-pass on the input, then an ideal follower
.subckt midbuf vin vout vfb ibn vdd vss

* input filter, 500 kHz
Rfilter vin filtered 1Meg noisy=0
Cfilter filtered vss 0.318p

Efollower vout vss filtered vfb 1e4

* bias pin and supply draw
Rbias_n ibn vss 100k
Rsupply vdd vss 6k
.ends midbuf
