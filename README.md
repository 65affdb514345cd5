# DOGIF

DOGIF is a current-mode IF bandpass filter for a low-IF receiver on IHP SG13G2. The mixer's output current enters `iin`, and the filtered current leaves `iout` into the next stage. The centre is 8 MHz, or 2 MHz with `range_lo` high, with Q = 5 and unity centre gain in both ranges, from 1.08 to 1.32 V and -40 to 85 C on sg13_lv devices.

The filter is the grounded-R, grounded-C bandpass of three inverting second-generation current conveyors (ICCII-) from "New Current-Mode Bandpass Filters Using Three Single-Output ICCIIs" (A. M. Soliman, Section 3). Each conveyor holds its X node at the inverse of its Y node about mid-rail, and the current that enters X leaves Z. With a resistor from X to mid-rail it is a transconductor of 1/R from Y to Z.

```
                 iin
                  |
                  v
   Y [xin] Z ---> n2 (C2, R3) ---> Y [xout] Z ---> iout
   ^   X                                 X
   |   R1                                +--- R4
   |                                     |
   n1 (C1) <--- Z [xfb] Y <--------------+
                    X
                    R2

   R1 = R2 = 2.49 kOhm, R3 = R4 = 12.45 kOhm, all returned to vmid.
   C1 and C2 are four units each, every unit through its own NMOS to vss,
   and every C1 unit through a 360 Ohm lead resistor. range_lo high
   switches in three units of each, for 32 pF and 2 MHz.
```

Iout/Iin = (s/C2R4) / (s^2 + s/C2R3 + 1/C1C2R1R2), the paper's equation 5. The input goes to n2, where the mixer's capacitance only adds to C2. The always-on unit of each capacitor is 8 pF less the capacitance fixed on its node, so the ratio is 4. Each C1 unit's lead resistor gives a lead that scales with frequency as the conveyors' own lag does, in both ranges. C2, on the input node, has none, so the response keeps falling above f0. Each switch's lead stays within 0.015 rad at the centre of the range in which it conducts.

Each conveyor compares the midpoint of a capacitive divider between Y and X (two matched 45 fF units) with an image of that divider on vmid, so its input pair never sees the signal swing. MOS pseudo-resistors of about a GOhm give the divider its DC, and a reset switch shorts them during the start-up hold. A class-AB stage drives X: the first stage drives the PMOS driver's gate directly and the NMOS driver's gate through 1 pF, and 100 fF from X to the first stage's cascode source splits the poles. Full-scale copies of both drivers, turned round by cascoded mirrors, give Z. A weak-inversion beta multiplier, whose current follows T/R of the filter's own rppd, and a matched mirror bank bias the conveyors, and a two-stage Miller buffer makes `vmid` from the system's `vref`.

## Ports

| Pin | Direction | Description |
|---|---|---|
| `iin` | input | signal current from the mixer (figures with a 200 kOhm, 0.2 pF mixer, see the datasheet, Runs and netlists) |
| `iout` | output | filtered current into the next stage, returned to mid-rail |
| `vref` | input | mid-rail reference from the system, vdd/2 through up to 10 kOhm |
| `range_lo` | input | high selects the 2 MHz range; must be high during power-up (from `dogif_ctrl`) |
| `reset` | input | high during the start-up hold; shorts the conveyors' divider pseudo-resistors (from `dogif_ctrl`) |
| `vdd`, `vss` | supply | 1.08 to 1.32 V |

## Results

The three drawn cells (`iccii`, `swbank`, `biasmir`) are simulated from their extracted netlists, and `biasgen`, `midbuf` and the passives from their schematics. Every figure below is from the CI run of commit 90a9ae3 (`.ci/run` on a clean clone with an empty HOME), whose `signoff run signoff/dogif.toml` ran every bench, and each is from the bench named. The verdict was SIGNOFF OPEN, with 52 of 55 rows met. The corners are the specification's five, at 1.08 V for ss and 1.32 V for ff, and the mismatch rows take 20 samples at tt (10 for HD3).

| Figure | tt | Other four corners | Limit | Bench | Netlist |
|---|---|---|---|---|---|
| Worse gain error at f0 of the two ranges, from power-up with the logic setting the range | 0.84 dB | 0.79 to 1.23 dB | at most 2 dB | `tone` | extracted, logic as RTL |
| `ready` in the high range, then in the low range, from the start of the supply ramp | 49.63 us, 70.20 us | 49.63 to 49.64 us, 70.19 to 70.20 us | | `tone` | extracted, logic as RTL |
| High-range centre frequency | 7.98 MHz | 6.47 to 9.96 MHz | 5.6 to 10.4 MHz | `ac` | extracted |
| High-range Q | 4.67 | 4.33 to 5.29 | 3.75 to 6.25 | `ac` | extracted |
| High-range Q, 20 mismatch samples | 4.47 to 4.87 | | 3.75 to 6.25 | `ac` | extracted |
| High-range centre gain | +0.00 dB | -0.54 to +1.00 dB | -2 to +2 dB | `ac` | extracted |
| High-range centre gain | -0.13 dB | -0.69 to +0.91 dB | -2 to +2 dB | `ac` | schematic, conveyor with its drawn wire loads |
| High-range centre gain, 20 mismatch samples | -0.41 to +0.35 dB | | -2 to +2 dB | `ac` | extracted |
| High range at 10 f0 against the ideal biquad | +5.00 dB | +4.69 to +5.30 dB | within 6 dB (own) | `ac` | extracted |
| Low-range centre frequency | 2.00 MHz | 1.62 to 2.51 MHz | | `ac` | extracted |
| Low-range Q | 4.28 | 4.06 to 4.50 | | `ac` | extracted |
| Low-range centre gain | -0.85 dB | -1.17 to -0.50 dB | -2 to +2 dB | `ac` | extracted |
| Low-range centre gain | -0.89 dB | -1.22 to -0.49 dB | -2 to +2 dB | `ac` | schematic, conveyor with its drawn wire loads |
| Low range at 10 f0 against the ideal biquad | +0.85 dB | +0.78 to +0.92 dB | within 6 dB (own) | `ac` | extracted |
| Range ratio | 3.986 | 3.970 to 3.994 | 3.68 to 4.32 | `ac` | extracted |
| HD3 at 10 uA peak at f0, high range | -68.4 dBc | -72.1 to -56.7 dBc | at most -40 dBc | `hd3` | extracted |
| Input-referred noise at f0, high range (.noise) | 33.71 pA/rtHz | | at most 15 pA/rtHz, missed | `noise` | extracted |
| Supply power | 1.31 mW | | at most 1.8 mW | `power` | extracted |
| High-range gain at f0 after the supply ramps from zero | +0.08 dB | -0.55 to +1.13 dB | -2 to +2 dB | `startup` | extracted |
| Output conveyor's phase margin in the filter | 63.3 deg | 56.7 deg at worst | at least 55 deg | `loop` | extracted |
| Model against transistors, high-range f0 | 0.94% low | 0.79 to 1.07% low | at most 5% | `model` | model, and extracted conveyor with schematic `biasmir` and `swbank` |
| Logic testbench failures, and unknown outputs after reset | 0 and 0 | no analog corner | 0 | `rtl` | RTL in Icarus |
| Flow's worst setup and hold slack, and violations after routing | 9.76 ns, 0.10 ns and 0 | worst of its slow and fast corners | at least 0 ns, and 0 | `flow` | stock OpenROAD flow, 20 ns clock |

The specification's centre-gain row names schematic transistors, so `signoff/dogif_schematic.toml` runs `ac` with every cell from its schematic. The conveyor's schematic is simulated with the wire loads of its drawn cell (`circuit/iccii_wires.inc`), because the phase lead on C1 is sized against the drawn conveyor's lag. Besides the five corners it runs the ends of supply and temperature for each process (tt, ss with wcs passives, ff with bcs passives), where the schematic reads -0.99 to +1.70 dB in the high range and -1.13 to -0.45 dB in the low range. At ss, 1.32 V and -40 C it finds no DC point, and both rows are listed in `signoff/pending` there. The schematic rows above are from `signoff run signoff/dogif_schematic.toml` on commit d97972a, and the datasheet gives every corner.

The noise by group at tt, input-referred, is 4.06 pA/rtHz from R1 to R4 and the lead resistors, 3.60 from vmid, 1.13 from the bias generator and mirror bank, 0.32 from the range switches, 0.02 from the capacitors, and 18.87, 19.17 and 19.55 from the input, feedback and output conveyors (`noise`, extracted). On the schematic conveyor, whose device names survive, each conveyor splits into about 15 pA/rtHz from its X stage, 8 from its Z path and 3.3 from its divider (design notes, Class-AB conveyor). The noise row and the conveyor's own rows on its lag and Z gain are listed with their analysis in `signoff/pending`, with the other open items.

The datasheet (`doc/datasheet.md`) gives every figure at each corner, the plots of both ranges and of the noise spectrum, and the area.

`make crossings` runs each block's shortest bench at six corners beyond these five (both supplies against the temperature extremes, and the passives' corners against the transistors'), outside CI, into `crossings/results.md`. The table in the tree is from a run on commit 90a9ae3.

## Control logic

`rtl/dogif_ctrl.sv` drives `range_lo` and `reset` from the system's clock, reset and range request. From reset it holds the low range and the divider reset for a start-up count, then applies the synchronised request. Every change of the applied range starts a settling count, and `ready` is high only when no count runs and the applied range is the one requested. `ready` falls in the cycle in which the raw request differs from the applied range, before the synchroniser has seen it.

| Port | Direction | Description |
|---|---|---|
| `clk` | input | 16 MHz system clock |
| `rst_n` | input | asynchronous reset, active low, released through two flops |
| `range_lo_req` | input | high requests the 2 MHz range; two synchroniser flops |
| `range_lo` | output | to the filter's `range_lo`; high through reset and the start-up count |
| `div_reset` | output | to the filter's `reset`; high until 2 us before the start-up count ends |
| `ready` | output | the filter is settled in the requested range |

| Count | Cycles | Time at 16 MHz | Set by |
|---|---|---|---|
| Start-up | 512 | 32 us | `vmid` within 0.5% 25 us after the supply ramp at ss_cold (`startup` deck with vmid saved, schematic); bias within 2% in 10 us (`bias_settle`) |
| Divider release before the end of start-up | 32 | 2 us | divider within 0.156 mV of balance 3 us after its release (`divider`, extracted, CI run of commit 90a9ae3) |
| Settling | 256 | 16 us | the low range settles to 0.1% in 10.6 us at the row limits (f0 1.3 MHz, Q 6.25) |

The `rtl` bench runs a self-checking testbench against an independent reference model of the same behaviour in Icarus, and a reset test that drives every input unknown or random before and through reset and counts unknown outputs after it. The `flow` bench takes the RTL through the kit's stock OpenROAD flow (ORFS, ihp-sg13g2) at a 20 ns clock with the slow and fast corners and a 5% derate, and reads the routed database's slack and routing violations. The `tone` bench runs the RTL in ngspice through `d_cosim` on a 16 MHz clock: the supply ramps from zero with the high range requested during reset, the low range is requested after `ready`, and each tone's gain is read from the rise of `ready`.

`startup`, `power` and `divider` ramp the supply from zero and drive `range_lo` and `reset` as the logic does (reset released at 28 us, range changed at 30 us); `hd3` and the small-signal benches start from the DC point.

## Behavioural model

`model/iccii.va` is the conveyor in Verilog-A (X resistance, Z output conductance, current gain, voltage gain, one pole, Y and Z capacitance), compiled by OpenVAF with `make model`. The `model` bench fits it at each corner from block runs of the extracted conveyor, then runs the high-range `ac` of the filter with the transistor conveyors and with three model conveyors around the same passives, switches, bias and mid-rail buffer, and prints the fitted parameters and the f0 error. `make records` runs the model filter in both ranges at every process, supply (1.08, 1.2, 1.32 V) and temperature (-40, 27, 85 C), into `records/results.md`.

## Use

The tools are ngspice 45 with the IHP SG13G2 kit in `$PDK_ROOT`, KLayout, Magic and Netgen, OpenVAF, Icarus Verilog, OpenROAD-flow-scripts in `$FLOW_HOME` with Yosys, Python 3.11, and `signoff`, the sign-off command that judges the project against the specification's limits. Two commands do all the set-up and use:

```
make typical    # installs the Python packages, draws the cells, compiles the model and the logic, then runs every main bench once at tt
make test       # installs the Python packages, then runs the measurement tests
```

`make typical` prints each figure with its row and fails only when a bench cannot run; a missed row is printed, not fatal. `make signoff` runs `signoff run signoff/dogif.toml`, every bench at every corner with the mismatch samples, and then `signoff/dogif_schematic.toml`, and `.ci/run` does all of it as CI does, for every configuration in `signoff/`. The last line of a sign-off run is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. `make crossings` runs each block's shortest bench at the crossing corners outside CI and writes `crossings/results.md`. `make logic` compiles the RTL for `d_cosim`, `make flow` runs the stock flow alone, `make model` compiles the behavioural conveyor, `make records` writes the model's records, and `make plots` redraws the datasheet's plots from the last sign-off run. `make schematic` merges the conveyor's schematic with its wire loads into `build/schematic/iccii.spice`, and `make wireload` remakes `circuit/iccii_wires.inc` from the drawn conveyor's extraction after a layout change.

## Layout

`layout/draw.py` draws the conveyor, the switch bank and the bias mirror bank from the kit's own device cells, which KLayout makes, and gdstk places them and draws the wiring. `make layout` writes `build/layout/CELL.gds`, and no GDS is kept in the tree. The conveyor's pair is one interleaved island, each Z copy is interleaved with the driver device it copies and each Z mirror's halves with each other, with dummies at both ends, and the four divider capacitors form one common-centroid 2 by 2 group. The bank's eight units are interleaved over two rows, and the mirror's four PMOS outputs are interleaved about one centroid. Each drawn cell has its own configuration (`signoff/iccii.toml`, `signoff/swbank.toml`, `signoff/biasmir.toml`) for DRC, LVS, extraction and one row on the cell alone, and `signoff/dogif.toml` simulates their extracted netlists in every filter bench.

| Cell | DRC errors | LVS | Wiring | Area | Own row on the extracted cell |
|---|---|---|---|---|---|
| `iccii` | 0 | match | 870.4 fF | 29712 um2 | `follower` margin 66.6 deg at tt, 68.9 at ss_cold, 69.4 at ss_hot, 62.9 at ff_cold, 60.8 at ff_hot (limit 55) |
| `swbank` | 0 | match | 330.8 fF | 2130.9 um2 | off conductance of three units 0.37 uS at ff_hot (limit 1 uS) |
| `biasmir` | 0 | match | 161.0 fF | 9289.6 um2 | worst line deviation 0.17% at tt, 1.58% at worst over the five corners (limit 3%) |

LVS reads `circuit/iccii.spice`, which holds the conveyor's devices alone. `layout/wireload.py` lumps each of its nets' extracted capacitance to vss into `circuit/iccii_wires.inc`, which the all-schematic runs add to it.

DRC, LVS, wiring and area are from `signoff run signoff/CELL.toml` in the CI run of commit 90a9ae3, and the follower margins from the `follower` rows of its `signoff/dogif.toml` run on the extracted conveyor. `make rules` measures the kit's latch-up tie distance (LU.b) and the space beside wide metal on the three files with the project's own `layout/rules.py`, and `make pictures` redraws the pictures below.

![conveyor](doc/iccii.png)

![switch bank](doc/swbank.png)

![bias mirror bank](doc/biasmir.png)

## Files

| Folder | Contents |
|---|---|
| `circuit/` | one SPICE subcircuit a block: `iccii`, `biasgen`, `biasmir`, `midbuf`, `swbank`, and the upper levels `dogif_core` and `dogif`; the conveyor's wire loads, generated from its extraction |
| `bench/` | ngspice decks, one a bench, and the shared fixtures |
| `measure/` | the benches' post-scripts |
| `sizing/` | gm/ID table sweep of the kit's sg13_lv devices, written to `build/sizing` |
| `layout/` | the drawing script, its KLayout helpers for device cells and pictures, the rule measurement and the wire-load estimate |
| `crossings/` | the crossing corners, their runner and the committed results table |
| `signoff/` | the sign-off configurations, the specification's locked limits and the pending list |
| `tests/` | tests of the measurements and the layout rules, their own cases, and the planted faults |
| `rtl/` | the control logic and its Icarus testbenches |
| `flow/` | the stock OpenROAD flow's script, configuration and constraints for the logic |
| `model/` | the Verilog-A conveyor, its fit and the `model` bench |
| `records/` | the model's records over process, supply and temperature, their configuration and runner |
| `doc/` | datasheet and its plots, design review, design notes and layout pictures |
