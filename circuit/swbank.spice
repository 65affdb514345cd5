* DOGIF range switch bank: eight equal unit switches and their gate drivers
.subckt swbank c1u1 c1u2 c1u3 c2u1 c2u2 c2u3 c1f c2f range_lo vdd vss fingers=11

* unit switch geometry
* Ron is about 1480 Ohm over the finger count at tt, so fingers is the lead knob. 11 gives 134 Ohm,
* 0.054 rad with 8 pF at 8 MHz, which cancels the two conveyors' lag in the Q (ac at tt: q_hi 4.55,
* q_lo 4.59; 9 fingers give 4.14 and 4.47, 13 give 4.87 and 4.67). Keep the count odd, because the
* junction terms use the kit's odd-finger formula. Minimum L needs the least width for the Ron and,
* in this kit, also leaks least.
.param wf=0.5u
.param wsw={fingers*wf}
.param asw={wf*(0.34u+(fingers-1)/2*0.38u)}
.param psw={2*(wf*((fingers-1)/2+1)+0.34u+(fingers-1)/2*0.38u)}

* range_lo buffer, two inverters
XIn1 rb   range_lo vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIp1 rb   range_lo vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIn2 gate rb vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XIp2 gate rb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* always-on units, gate on vdd like a driver held high
XS1f c1f  vdd  vss vss sg13_lv_nmos w={wsw} l=0.13u ng={fingers} as={asw} ad={asw} ps={psw} pd={psw}
XS2f c2f  vdd  vss vss sg13_lv_nmos w={wsw} l=0.13u ng={fingers} as={asw} ad={asw} ps={psw} pd={psw}

* switched units
XS11 c1u1 gate vss vss sg13_lv_nmos w={wsw} l=0.13u ng={fingers} as={asw} ad={asw} ps={psw} pd={psw}
XS12 c1u2 gate vss vss sg13_lv_nmos w={wsw} l=0.13u ng={fingers} as={asw} ad={asw} ps={psw} pd={psw}
XS13 c1u3 gate vss vss sg13_lv_nmos w={wsw} l=0.13u ng={fingers} as={asw} ad={asw} ps={psw} pd={psw}
XS21 c2u1 gate vss vss sg13_lv_nmos w={wsw} l=0.13u ng={fingers} as={asw} ad={asw} ps={psw} pd={psw}
XS22 c2u2 gate vss vss sg13_lv_nmos w={wsw} l=0.13u ng={fingers} as={asw} ad={asw} ps={psw} pd={psw}
XS23 c2u3 gate vss vss sg13_lv_nmos w={wsw} l=0.13u ng={fingers} as={asw} ad={asw} ps={psw} pd={psw}

* wire load estimates
.ends swbank
