* Range switch stand-in: each unit switch a conductance of 10 mS on and 1 nS off
* An ngspice sw element stays open in .ac, so the switches are B-source conductances.
.subckt swbank c1u1 c1u2 c1u3 c2u1 c2u2 c2u3 c1f c2f range_lo vdd vss

* always-on units
Rc1f c1f vss 100
Rc2f c2f vss 100

* switched units, on while range_lo is high
Bc1u1 c1u1 vss I = v(c1u1,vss)*(1n + 10m*(0.5 + 0.5*tanh((v(range_lo,vss) - 0.5*v(vdd,vss))/20m)))
Bc1u2 c1u2 vss I = v(c1u2,vss)*(1n + 10m*(0.5 + 0.5*tanh((v(range_lo,vss) - 0.5*v(vdd,vss))/20m)))
Bc1u3 c1u3 vss I = v(c1u3,vss)*(1n + 10m*(0.5 + 0.5*tanh((v(range_lo,vss) - 0.5*v(vdd,vss))/20m)))
Bc2u1 c2u1 vss I = v(c2u1,vss)*(1n + 10m*(0.5 + 0.5*tanh((v(range_lo,vss) - 0.5*v(vdd,vss))/20m)))
Bc2u2 c2u2 vss I = v(c2u2,vss)*(1n + 10m*(0.5 + 0.5*tanh((v(range_lo,vss) - 0.5*v(vdd,vss))/20m)))
Bc2u3 c2u3 vss I = v(c2u3,vss)*(1n + 10m*(0.5 + 0.5*tanh((v(range_lo,vss) - 0.5*v(vdd,vss))/20m)))

* driver input load
Crange range_lo vss 20f
.ends swbank
