# DOGIF datasheet

DOGIF is a second-order current-mode bandpass filter for the IF strip of a low-IF receiver on IHP SG13G2. Three inverting second-generation current conveyors (ICCII-) form the grounded-R, grounded-C loop of "New Current-Mode Bandpass Filters Using Three Single-Output ICCIIs" (A. M. Soliman, Section 3), with R1 = R2 = 2.49 kOhm, R3 = R4 = 12.45 kOhm and C1 = C2 = 8 pF. The mixer's current enters `iin` and the filtered current leaves `iout`. The centre is 8 MHz, or 2 MHz with `range_lo` high, which switches 24 pF more onto each capacitor, and Q is 5 with unity centre gain in both ranges. Every unit of C1 has a lead resistor of 360 Ohm at tt whose phase lead cancels the conveyors' own lag. The filter runs from 1.08 to 1.32 V over -40 to 85 C on sg13_lv devices. A beta multiplier and a matched mirror bank bias the conveyors, and a two-stage Miller buffer makes the mid-rail `vmid` from `vref`. A small control block, `dogif_ctrl`, drives `range_lo` and `reset` from the system clock and reports `ready` once the filter has settled in the requested range.

## Pins

| Pin | Direction | Description |
|---|---|---|
| `iin` | input | signal current from the mixer, 10 uA peak at full scale (figures with a 200 kOhm, 0.2 pF mixer, see Runs and netlists) |
| `iout` | output | filtered current into the next stage, returned to mid-rail |
| `vref` | input | mid-rail reference from the system, vdd/2 through up to 10 kOhm |
| `range_lo` | input | high selects the 2 MHz range, and must be high during power-up (from the logic's `range_lo`) |
| `reset` | input | high during the start-up hold, shorts the conveyors' divider pseudo-resistors (from the logic's `div_reset`) |
| `vdd`, `vss` | supply | 1.08 to 1.32 V |

The logic's own pins are listed under Control logic.

## Runs and netlists

Unless a table says otherwise, every figure is from the CI run of commit 90a9ae3 (`.ci/run` on a clean clone with an empty HOME), spec rows of its `signoff run signoff/dogif.toml`. Its verdict is SIGNOFF OPEN, with 52 of 55 rows met and the three misses listed under Open rows. Its corners are the specification's five: tt (1.2 V, 27 C), ss_cold and ss_hot (ss devices with wcs passives, 1.08 V, -40 and 85 C), and ff_cold and ff_hot (ff devices with bcs passives, 1.32 V, -40 and 85 C). The mismatch figures take 20 fixed-seed samples at tt (10 for HD3).

Every figure of the whole filter, from the benches that hold `dogif` or its core `dogif_core` (the `loop` and `midloop` benches) and from the model's filter runs, is measured with the mixer modelled as 200 kOhm in parallel with 0.2 pF and the next stage as 2 kOhm in parallel with 1 pF, both returned to mid-rail (`bench/fixture.inc`). The gain is the output current over the mixer's source current. A mixer of lower output resistance lowers Q and the centre gain, and more mixer capacitance lowers f0 and the range ratio. The block benches of the conveyor, the switch bank, the bias and the mid-rail buffer carry their own loads instead.

The filter benches simulate `iccii`, `swbank` and `biasmir` from their extracted netlists (capacitance only), and `biasgen`, `midbuf` and the passives from their schematics. The tables call that netlist "extracted". A figure of a block that is not drawn is marked "schematic". The model, logic and flow figures say what they ran on.

The specification's centre-gain row names schematic transistors. `signoff/dogif_schematic.toml` therefore runs the `ac` bench with every cell from its schematic, at the five corners and at the ends of supply and temperature for each process. The conveyor's schematic holds its devices alone, which LVS compares with the layout, so those runs add the wire loads of the drawn conveyor, each net's extracted capacitance lumped to vss (`circuit/iccii_wires.inc`). The tables call that netlist "schematic". Its figures are from `signoff run signoff/dogif_schematic.toml` on commit d97972a.

## Main function

The `tone` bench runs the filter as the system does. The supply ramps from zero in 1 us with the high range requested, and `dogif_ctrl` runs in ngspice through `d_cosim` on a 16 MHz clock, with `rst_n` released at 1.53 us. The logic holds the low range and the divider reset through its start-up count, applies the high range and raises `ready`. The low range is requested at 54.03 us, and `ready` rises again after the settling count. A 10 uA peak tone runs at each range's f0, which the deck's own `.ac` finds, and each gain is read over whole periods from the rise of `ready` to the end of that tone. The netlist is extracted, with the logic as RTL.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| High-range gain at f0 (dB) | +0.06 | +0.65 | -0.58 | +1.08 | +0.87 | |
| Low-range gain at f0 (dB) | -0.84 | -0.79 | -1.23 | -0.48 | -0.73 | |
| Worse gain error of the two ranges (dB) | 0.84 | 0.79 | 1.23 | 1.08 | 0.87 | at most 2 |
| `ready` in the high range, from the start of the supply ramp (us) | 49.63 | 49.64 | 49.63 | 49.63 | 49.63 | |
| `ready` in the low range, from the start of the supply ramp (us) | 70.20 | 70.19 | 70.19 | 70.20 | 70.20 | |

The `ready` times are set by the logic's counts and barely move over the corners (49.628 to 49.636 us in the high range, 70.195 to 70.198 us in the low). In the low range `ready` rises 16.17 us after the request. `rst_n` and the request change 30 ns after a rising clock edge, so that neither races it.

## Frequency response

f0, Q and the centre gain are read from the `ac` bench's sweep of |Iout/Iin|. The stopband figure is the response at 10 f0 against the centre, less that of the ideal biquad with the measured f0 and Q. The figures are extracted unless the row says schematic.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| High-range f0 (MHz) | 7.98 | 6.66 | 6.47 | 9.96 | 9.51 | 5.6 to 10.4 |
| High-range Q | 4.67 | 4.90 | 4.33 | 5.29 | 5.11 | 3.75 to 6.25 |
| High-range centre gain (dB) | +0.00 | +0.38 | -0.54 | +1.00 | +0.91 | -2 to +2 |
| High-range centre gain, schematic (dB) | -0.13 | +0.21 | -0.69 | +0.91 | +0.77 | -2 to +2 |
| High range at 10 f0 against the ideal biquad (dB) | +5.00 | +4.76 | +4.69 | +5.30 | +5.00 | -6 to +6 (own) |
| Low-range f0 (MHz) | 2.00 | 1.67 | 1.62 | 2.51 | 2.40 | |
| Low-range Q | 4.28 | 4.30 | 4.06 | 4.50 | 4.26 | |
| Low-range centre gain (dB) | -0.85 | -0.84 | -1.17 | -0.50 | -0.75 | -2 to +2 |
| Low-range centre gain, schematic (dB) | -0.89 | -0.88 | -1.22 | -0.49 | -0.77 | -2 to +2 |
| Low range at 10 f0 against the ideal biquad (dB) | +0.85 | +0.80 | +0.78 | +0.92 | +0.88 | -6 to +6 (own) |
| Range ratio, f0 high over f0 low | 3.986 | 3.994 | 3.994 | 3.973 | 3.970 | 3.68 to 4.32 |

The schematic reads Q 4.58 at tt and 4.24 to 5.21 at the other four corners in the high range, a little below the extracted filter, so its high-range gain is 0.09 to 0.17 dB lower.

At the ends of supply and temperature beyond the five corners the centre gain reads as below. The schematic figures are from the same run as above. The extracted ones are from `signoff sim` of the `ac` bench at each corner on commit 66be635, with the three drawn cells extracted, and no later commit changes a device or the layout. The extracted filter finds no DC point at tt and at ss with 1.32 V and -40 C, and the schematic none at ss there (Open rows).

| Corner | High-range gain, schematic (dB) | High-range gain, extracted (dB) | Low-range gain, schematic (dB) | Low-range gain, extracted (dB) |
|---|---|---|---|---|
| tt, 1.08 V, -40 C | +0.80 | +0.94 | -0.70 | -0.67 |
| tt, 1.32 V, -40 C | +0.09 | no DC point | -0.71 | no DC point |
| tt, 1.08 V, 85 C | +0.09 | +0.24 | -1.03 | -0.99 |
| tt, 1.32 V, 85 C | -0.26 | -0.12 | -0.96 | -0.92 |
| ss, wcs, 1.32 V, -40 C | no DC point | no DC point | no DC point | no DC point |
| ss, wcs, 1.32 V, 85 C | -0.99 | -0.85 | -1.13 | -1.08 |
| ff, bcs, 1.08 V, -40 C | +1.70 | +1.79 | -0.45 | -0.46 |
| ff, bcs, 1.08 V, 85 C | +1.15 | +1.29 | -0.81 | -0.79 |

The limit is -2 to +2 dB in both ranges. The stretch row for the high-range Q (4.5 to 5.5) is missed at ss_hot, where Q is 4.33. The specification sets no Q row for the low range. Most of the spread in f0 is the passives' own, since rppd and cap_cmim each move by about 10% between the wcs and bcs corners.

Both ranges meet the stopband row at every corner. The whole phase lead sits on C1, whose lead resistors put their zero on n1 inside the loop, and the plates of C2 go straight to their switches. The input node therefore keeps falling above f0 (Design notes, Response at 10 f0 set by the lead on the input node). The high range still stands 4.7 to 5.3 dB above the ideal biquad at 10 f0 and levels out near -30 dB towards 200 MHz, the end of the sweep. The low range stays within 0.92 dB of the ideal biquad.

![High-range response at the five corners](response_hi.png)

![Low-range response at the five corners](response_lo.png)

## Linearity

HD3 is read from the `hd3` transient with a 10 uA peak tone at the f0 that the deck's own `.ac` finds, high range, extracted. The stretch limit of -50 dBc is met at every corner.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| HD3 at 10 uA peak at f0 (dBc) | -68.4 | -57.8 | -56.7 | -72.1 | -66.7 | at most -40 (stretch -50) |

## Noise

The input-referred noise current at the high-range f0 (7.977 MHz) is 33.71 pA/rtHz at tt and 27 C, extracted. This misses the specification's limit of 15 pA/rtHz. The figure is an estimate from `.noise` at the DC operating point. The resistances of the mixer and the next stage (Runs and netlists) are noiseless in the bench because their noise belongs to the neighbouring blocks, while the 10 kOhm `vref` feed keeps its own.

The breakdown below groups `.noise`'s device contributions at f0 and refers them to the input. The groups add up to the total in power. Each extracted conveyor has lost its device names, so it is one group.

| Group | pA/rtHz |
|---|---|
| R1 to R4 and the lead resistors | 4.06 |
| C1 and C2 | 0.02 |
| vmid (`midbuf` and the `vref` feed) | 3.60 |
| Bias generator and mirror bank | 1.13 |
| Range switches | 0.32 |
| Rest of the bench | 0.001 |
| Input conveyor | 18.87 |
| Feedback conveyor | 19.17 |
| Output conveyor | 19.55 |
| Total | 33.71 |

The three conveyors carry almost all of it. The split inside one conveyor is known only on its schematic (Design notes, Class-AB conveyor, Noise).

The spectrum below is the noise bench's own sweep from 200 kHz to 80 MHz in the same run, extracted. Away from f0 the input-referred noise rises because the filter's own gain falls there.

![Input-referred noise, high range, tt](noise.png)

## Power

The supply power at tt is 1.31 mW against the specification's 1.8 mW, extracted. It is the average over 34 to 37 us of the `power` transient, after the supply ramp, the start-up hold and the switch to the high range.

## Start-up

In the system the logic sets the start-up, as in the `tone` bench above. Its start-up count runs 512 cycles (32 us) from the release of `rst_n`, and `reset` falls 32 cycles (2 us) before the end of it. In the `tone` run `range_lo` falls at 33.63 us at every corner.

The `startup`, `power` and `divider` benches drive `range_lo` and `reset` from fixed sources instead. The supply ramps from zero in 1 us with both high, `reset` is released at 28 us and the filter switches to the high range at 30 us. In `startup` a tone at f0 then runs from 32 to 36 us.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit | Netlist |
|---|---|---|---|---|---|---|---|
| High-range gain at f0 after the ramp (dB) | +0.08 | +0.66 | -0.55 | +1.13 | +0.86 | -2 to +2 | extracted |
| Worst divider balance 3 us after the hold (mV) | 0.036 | 0.014 | 0.006 | 0.074 | 0.156 | at most 1 (own) | extracted |
| Bias line current 50 us after a 10 us ramp (uA) | 5.05 | 3.59 | 5.32 | 4.51 | 6.70 | 3.54 to 7.58 (own) | schematic `biasgen`, extracted `biasmir` |
| Bias settling to 2% from the start of a 10 us ramp (us) | 5.87 | 7.75 | 7.23 | 4.72 | 8.06 | at most 10 (own) | schematic `biasgen`, extracted `biasmir` |

## Stability

The `loop` bench breaks each conveyor's follower loop at its sense node `xs` in the filter with its real loads, and `midloop` breaks the mid-rail buffer's loop in place.

| Phase margin (deg) | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit | Netlist |
|---|---|---|---|---|---|---|---|
| Input conveyor | 71.3 | 72.6 | 72.1 | 70.4 | 69.3 | at least 55 | extracted |
| Feedback conveyor | 69.9 | 71.4 | 70.7 | 69.0 | 67.8 | at least 55 | extracted |
| Output conveyor | 63.3 | 66.2 | 66.4 | 59.0 | 56.7 | at least 55 | extracted |
| Mid-rail buffer | 72.3 | 75.4 | 74.5 | 68.5 | 66.1 | at least 55 | schematic |

## Mismatch

| Figure | 20 samples at tt | Limit |
|---|---|---|
| High-range f0 | 7.77 to 8.13 MHz | |
| High-range Q | 4.47 to 4.87 | 3.75 to 6.25 |
| High-range centre gain | -0.41 to +0.35 dB | -2 to +2 dB |
| High range at 10 f0 against the ideal biquad | +4.72 to +5.15 dB | -6 to +6 dB (own) |
| Low-range f0 | 1.95 to 2.04 MHz | |
| Low-range Q | 4.20 to 4.34 | |
| Low-range centre gain | -1.28 to -0.57 dB | -2 to +2 dB |
| Range ratio | 3.983 to 3.989 | 3.68 to 4.32 |
| HD3 at 10 uA peak at f0 (10 samples) | -80.2 to -58.3 dBc | at most -40 dBc |
| Worst bias line against the mean of all seven | 0.31 to 1.46% | at most 3% (own) |

All are extracted. The bias lines are from the `biasmir_match` bench, with schematic `biasgen` and extracted `biasmir`. Only the Q, gain, ratio, HD3 and bias line figures are judged under mismatch, and the other rows are given for reference.

## Control logic

`dogif_ctrl` runs on the 16 MHz system clock. From reset it holds the low range and the divider reset for its start-up count, releases the divider reset 2 us before the count ends, and then applies the synchronised range request. Every change of the applied range starts a settling count. `ready` is high only when no count runs and the raw request, both synchroniser stages and the applied range agree. It falls as soon as the raw request changes, without waiting for the clock.

| Pin | Direction | Description |
|---|---|---|
| `clk` | input | 16 MHz system clock |
| `rst_n` | input | asynchronous reset, active low, released through two flops |
| `range_lo_req` | input | high requests the 2 MHz range, through two synchroniser flops |
| `range_lo` | output | to the filter's `range_lo`, high through reset and the start-up count |
| `div_reset` | output | to the filter's `reset`, high until 2 us before the start-up count ends |
| `ready` | output | the filter is settled in the requested range |

| Count | Cycles | Time | Covers |
|---|---|---|---|
| Start-up | 512 | 32 us | the mid-rail settling after the supply ramp (Design notes, Benches read the filter before vmid had settled) and the bias settling, at most 8.06 us above |
| Divider release before the end of start-up | 32 | 2 us | the divider balance, at most 0.156 mV 3 us after the release above |
| Settling | 256 | 16 us | the low range at the row limits (f0 1.3 MHz, Q 6.25), which settles to 0.1% in 10.6 us |

The `rtl` bench runs a self-checking testbench against an independent reference model in Icarus, and a reset test that drives every input unknown or random before and through reset. The `flow` bench takes the RTL through the kit's stock OpenROAD flow (ORFS, ihp-sg13g2) on a die 140 um square with a 100 um core, because the stock power grid's TopMetal1 straps need that width (Design notes, Power grid of the stock flow). The flow times a 20 ns clock, well inside the 62.5 ns of 16 MHz, at its slow and fast corners with a 5% derate on every cell and net, and prints the worst of the two.

| Figure | Result | Limit | Bench |
|---|---|---|---|
| Testbench failures | 0 in 146373 checks | 0 | `rtl`, RTL in Icarus |
| Unknown outputs after reset | 0 in 39632 samples | 0 | `rtl`, RTL in Icarus |
| Worst setup slack | 9.76 ns | at least 0 | `flow`, routed database |
| Worst hold slack | 0.10 ns | at least 0 | `flow`, routed database |
| Violations after detailed routing (DRC, unrouted, antenna) | 0 | 0 | `flow`, routed database |

The hold slack sits at the 0.1 ns margin that the flow's hold repair works to.

## Behavioural model

`model/iccii.va` is the conveyor in Verilog-A. The `model` bench fits it at each corner from block runs of the extracted conveyor, then runs the high-range `ac` of the filter twice around the same passives, switches, bias and mid-rail buffer, once with the transistor conveyors and once with three model conveyors. Both filter runs use the extracted conveyor with schematic `biasmir` and `swbank`, because a command bench receives only the conveyor's netlist. Its transistor filter is therefore not that of the `ac` bench, and reads f0 0.8 to 1.0% higher.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| rx, X resistance (Ohm) | 53.8 | 45.9 | 72.3 | 41.9 | 77.4 | |
| gz, Z output conductance (uS) | 1.13 | 0.97 | 1.51 | 0.93 | 1.34 | |
| ai, Z over X current | 1.0041 | 0.9989 | 0.9973 | 1.0108 | 0.9969 | |
| av, X over Y voltage, magnitude | 1.0099 | 1.0092 | 1.0095 | 1.0106 | 1.0122 | |
| bw, follower pole (MHz) | 154.9 | 119.2 | 135.0 | 167.0 | 154.0 | 141.3 to 172.8 at tt (own) |
| High-range f0, transistor conveyors (MHz) | 8.046 | 6.716 | 6.526 | 10.057 | 9.601 | |
| High-range f0, model conveyors (MHz) | 7.970 | 6.663 | 6.471 | 9.956 | 9.499 | |
| f0 error, model against transistors (%) | 0.94 | 0.79 | 0.84 | 1.00 | 1.07 | at most 5 |

The model reads f0 low at every corner, because it leaves out the drawn conveyor's inductive X impedance (Design notes, Behavioural model). The model's records over process, supply and temperature (`make records` on commit 90a9ae3, `records/results.md`) put f0, Q, both gains and the ratio within the specification's windows at all 27 points of tt, ss and ff, 1.08, 1.2 and 1.32 V, and -40, 27 and 85 C (model).

## Area

The drawn cells' areas are the bounding boxes of the GDS files that `make layout` wrote in the CI run of commit 90a9ae3 (read with gdstk). The filter holds three conveyors.

| Cell | Width (um) | Height (um) | Area (um2) |
|---|---|---|---|
| `iccii` | 114.62 | 259.23 | 29712 |
| `swbank` | 88.20 | 24.16 | 2131 |
| `biasmir` | 112.22 | 82.78 | 9290 |

The passives are not drawn yet. Their area below is the sum of the drawn W times L in the core schematic, so it is an estimate of device area without wiring, spacing or terminals.

| Passives | Devices | Area (um2) |
|---|---|---|
| C1 and C2, cap_cmim | two always-on units of 71.65 um square, six switched units of 73.03 um square | 42268 |
| R1 to R4, rppd | twelve bodies of 1 by 9.42 um | 113 |
| Lead resistors on C1, rppd | four bodies of 4 by 5.25 um | 84 |

The three conveyors, the switch bank, the mirror bank and the passives come to about 0.143 mm2 before wiring. `biasgen`, `midbuf` and the control logic are not in that sum. The logic's flow die is 140 um square (0.0196 mm2).

## Open rows

These rows are unmet in the CI run of commit 90a9ae3, extracted, and in the schematic run of commit d97972a. All but the stretch row are listed in `signoff/pending` with their analysis.

| Row | Figure | Limit |
|---|---|---|
| Input-referred noise at f0, tt | 33.71 pA/rtHz | at most 15 pA/rtHz (specification) |
| Conveyor lag at 8 MHz, Z against X current | 0.0641 rad at ss_cold | 0.0376 to 0.0576 rad (own) |
| Conveyor Z over X current gain | 0.9629 at ss_hot, 0.9692 at ff_hot | 0.97 to 1.03 (own) |
| Centre gain on the schematic, both ranges | not measured at ss, wcs, 1.32 V and -40 C, which has no DC point; -0.46 and -0.86 dB where another order of the netlist's lines converges | -2 to +2 dB (specification) |
| High-range Q, stretch | 4.33 at ss_hot | 4.5 to 5.5 (stretch, gates nothing) |
