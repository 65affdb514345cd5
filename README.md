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
   C1 and C2 are four units each, every unit through its own 180 Ohm lead
   resistor and its own NMOS to vss. range_lo high switches in three units
   of each, for 32 pF and 2 MHz.
```

Iout/Iin = (s/C2R4) / (s^2 + s/C2R3 + 1/C1C2R1R2), the paper's equation 5. The input goes to n2, where the mixer's capacitance only adds to C2. The always-on unit of each capacitor is 8 pF less the capacitance fixed on its node, so the ratio is 4. Every unit's lead resistor gives a lead that scales with frequency as the conveyors' own lag does, in both ranges, and each switch's lead stays within 0.015 rad at the centre of the range in which it conducts.

Each conveyor compares the midpoint of a capacitive divider between Y and X (two matched 45 fF units) with an image of that divider on vmid, so its input pair never sees the signal swing. MOS pseudo-resistors of about a GOhm give the divider its DC, and a reset switch shorts them during the start-up hold. A class-AB stage drives X: the first stage drives the PMOS driver's gate directly and the NMOS driver's gate through 1 pF, and 100 fF from X to the first stage's cascode source splits the poles. Full-scale copies of both drivers, turned round by cascoded mirrors, give Z. A weak-inversion beta multiplier, whose current follows T/R of the filter's own rppd, and a matched mirror bank bias the conveyors, and a two-stage Miller buffer makes `vmid` from the system's `vref`.

## Ports

| Pin | Direction | Description |
|---|---|---|
| `iin` | input | signal current from the mixer |
| `iout` | output | filtered current into the next stage, returned to mid-rail |
| `vref` | input | mid-rail reference from the system, vdd/2 through up to 10 kOhm |
| `range_lo` | input | high selects the 2 MHz range; must be high during power-up |
| `reset` | input | high during the start-up hold; shorts the conveyors' divider pseudo-resistors |
| `vdd`, `vss` | supply | 1.08 to 1.32 V |

RESULTS

## Start-up

`vmid` follows `vref` through the buffer's input filter, and is within 0.5% of its final value 25 us after the supply ramp at ss_cold (schematic, the `startup` deck run once at ss_cold with vmid saved). The filter must stay in the low range during that time (the range bank's off plates must not charge to mid-rail), with `reset` high. The benches release `reset` at 28 us and change the range at 30 us.

## Use

The tools are ngspice 45 with the IHP SG13G2 kit in `$PDK_ROOT`, KLayout, Magic and Netgen, Python 3.11, and `signoff`, the sign-off command that judges the project against the specification's limits. Two commands do all the set-up and use:

```
make typical    # installs the Python packages, draws the cells, then runs every main bench once at tt
make test       # installs the Python packages, then runs the measurement tests
```

`make typical` prints each figure with its row and fails only when a bench cannot run; a missed row is printed, not fatal. `make signoff` runs `signoff run signoff/dogif.toml`, every bench at every corner with the mismatch samples, and `.ci/run` does all of it as CI does, for every configuration in `signoff/`. The last line of a sign-off run is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. `make crossings` runs each block's shortest bench at the crossing corners outside CI and writes `crossings/results.md`.

LAYOUT

## Files

| Folder | Contents |
|---|---|
| `circuit/` | one SPICE subcircuit a block: `iccii`, `biasgen`, `biasmir`, `midbuf`, `swbank`, and the upper levels `dogif_core` and `dogif` |
| `bench/` | ngspice decks, one a bench, and the shared fixtures |
| `measure/` | the benches' post-scripts |
| `sizing/` | gm/ID table sweep of the kit's sg13_lv devices, written to `build/sizing` |
| `layout/` | the drawing script, its KLayout helpers for device cells and pictures, and the rule measurement |
| `crossings/` | the crossing corners, their runner and the committed results table |
| `signoff/` | the sign-off configurations, the specification's locked limits and the pending list |
| `tests/` | tests of the measurements and the layout rules, their own cases, and the planted faults |
| `doc/` | design review, design notes and layout pictures |
