* ICCII- stand-in: X follows 2 vmid - Y, and the current into X leaves Z
.subckt iccii y x xs z vmid ibn ibp reset vdd vss

* follower amplifier, 1e4 at DC, 20 GHz unity gain, second pole at 60 GHz
Bgm vss gain1 I = 1m*(2*v(vmid) - v(y) - v(xs))
Rgain1 gain1 vss 10Meg
Cgain1 gain1 vss 7.96f
Ebuffer drive2 vss gain1 vss 1
Rpole2 drive2 gain2 1k
Cpole2 gain2 vss 2.65f
Edriver drive vss gain2 vss 1
Rdriver drive xo 5

* X current copied to Z
Vsense x xo 0
Fcopy vss z Vsense 1

* sense input, gate-like
Csense xs vss 5f

* bias pins and supply draw
Rbias_n ibn vss 100k
Rbias_p ibp vdd 100k
Rsupply vdd vss 5k
.ends iccii
