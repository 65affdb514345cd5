DOGIF follower: one conveyor's follower loop with the output conveyor's load on X
* The conveyor under test sees what xout sees in the filter: R4 to vmid and the feedback
* conveyor's Y on X, n2's capacitor and R3 on Y. Bias and vmid come from the real cells.
.include $ROOT/circuit/dogif_core.spice

.include $ROOT/bench/bias.inc

* conveyor under test, Tian probe between x and xs
Xdut y x xs z vmid ibn_dut ibp_dut 0 vdd 0 iccii
Vprobe xs x dc 0 ac 0
Iprobe 0 x dc 0 ac 0

* Z into the next stage, 2 kOhm and 1 pF
Rnext z vhalf_z 2k
Cnext z vhalf_z 1p
Vnext vhalf_z 0 {vref}

* Y on n2: 8 pF and R3
* R3 returns to the stiff mid-rail node, not vmid. With Y and X both on vmid, Newton found no
* operating point at four corners and the transient fallback left vmid 30 to 70 mV low.
XC2 y 0 cap_cmim w=73.03u l=73.03u
XR3a y r3a 0 rppd w=1u l=9.42u b=0
XR3b r3a r3b 0 rppd w=1u l=9.42u b=0
XR3c r3b r3c 0 rppd w=1u l=9.42u b=0
XR3d r3c r3d 0 rppd w=1u l=9.42u b=0
XR3e r3d vhalf_z 0 rppd w=1u l=9.42u b=0

* X load: R4 and the feedback conveyor with its own loads
XR4a x r4a 0 rppd w=1u l=9.42u b=0
XR4b r4a r4b 0 rppd w=1u l=9.42u b=0
XR4c r4b r4c 0 rppd w=1u l=9.42u b=0
XR4d r4c r4d 0 rppd w=1u l=9.42u b=0
XR4e r4d vmid 0 rppd w=1u l=9.42u b=0
Xload x xl xl n1 vmid ibn_load ibp_load 0 vdd 0 iccii
.nodeset v(xdut.m)={vref} v(xdut.r)={vref} v(xdut.a)={vref} v(xload.m)={vref} v(xload.r)={vref} v(xload.a)={vref}
XR2 xl vmid 0 rppd w=1u l=9.42u b=0
Vn1 n1 0 {vref}

.control
set wr_singlescale
set wr_vecnames
save v(x) v(xs) i(vprobe)
alter @vprobe[acmag] = 1
ac dec 50 100k 10g
wrdata follower_voltage.dat v(x) v(xs)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 50 100k 10g
wrdata follower_current.dat i(vprobe)
.endc
.end
