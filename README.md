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
   C1 and C2 are four 8 pF units each, every unit to vss through its own NMOS.
   range_lo high switches in three units of each, for 32 pF and 2 MHz.
```

Iout/Iin = (s/C2R4) / (s^2 + s/C2R3 + 1/C1C2R1R2), the paper's equation 5. The input goes to n2, where the mixer's capacitance only adds to C2. Every capacitor unit has its own ground switch, whose lead stays within 0.015 rad at the centre of the range in which it conducts, so Q rests on the conveyors' own lag being small. A weak-inversion beta multiplier, whose current follows T/R of the filter's own rppd, and a matched mirror bank bias the conveyors, and a two-stage Miller buffer makes `vmid` from the system's `vref`.

## Ports

| Pin | Direction | Description |
|---|---|---|
| `iin` | input | signal current from the mixer |
| `iout` | output | filtered current into the next stage, returned to mid-rail |
| `vref` | input | mid-rail reference from the system, vdd/2 through up to 10 kOhm |
| `range_lo` | input | high selects the 2 MHz range; must be high during power-up |
| `vdd`, `vss` | supply | 1.08 to 1.32 V |

## Results at typical

Schematic with estimated wire loads and junction areas, tt, 1.2 V, 27 C. Each row names the bench that made it, run as `signoff sim signoff/dogif.toml BENCH --corner tt --samples 0`. Nothing here is from an extracted layout or from a model.

| Figure | Value | Limit | Bench |
|---|---|---|---|
| High-range centre frequency | 7.38 MHz | 5.6 to 10.4 MHz | `ac` |
| High-range Q | 6.31 | 3.75 to 6.25, missed | `ac` |
| High-range centre gain | +3.70 dB | -2 to +2 dB, missed | `ac` |
| Low-range centre frequency | 1.95 MHz | | `ac` |
| Low-range Q | 4.73 | | `ac` |
| Low-range centre gain | -0.72 dB | -2 to +2 dB | `ac` |
| Range ratio | 3.78 | 3.68 to 4.32 | `ac` |
| Worst pass error at f0, both ranges, range switched in the run | 4.21 dB | at most 2 dB, missed | `tone` |
| High-range gain at f0 after a supply ramp | +4.21 dB | -2 to +2 dB, missed | `startup` |
| HD3 at 10 uA peak at f0, high range | -57.9 dBc | at most -40 dBc | `hd3` |
| Input-referred noise at f0, high range | 22.7 pA/rtHz | at most 15 pA/rtHz, missed | `noise` |
| Supply power | 1.28 mW | at most 1.8 mW | `power` |
| Conveyor phase margins (input, feedback, output) | 85.5, 84.5, 64.2 deg | at least 55 deg | `loop` |
| Mid-rail buffer phase margin | 72.3 deg | at least 55 deg | `midloop` |
| vmid impedance at 8 MHz with the filter on it | 13.5 Ohm | at most 30 Ohm (own) | `midloop` |
| Bias line current | 5.05 uA | 3.54 to 7.58 uA at every corner (own) | `biasgen_start` |

The high range misses its Q and gain because the range switches now give at most 0.015 rad of lead, where the earlier 134 Ohm switches cancelled about 0.054 rad of the present conveyors' lag per integrator. The low range still meets its rows. The conveyor must bring its own lag down, and the design notes (Filter, "Switch lead no longer cancels the conveyors' lag") give the figures at every corner.

With the mixer and the next stage returned through the 10 kOhm vref source instead of the stiff bench node (`--at return_through_vref=1`), `ac` gave, on the design before the switch and bias resizing, 7.49 and 1.98 MHz, Q 4.33 and 4.38, and +0.21 and -1.13 dB. The stiff return is the bench's default, because the system's mid-rail is not the IP's to load.

The last whole sign-off run (`make signoff`, schematic) predates the switch and bias resizing. `signoff/pending` lists every row that is known to be missed now, with its figure, and the design notes give the causes.

The figures at every corner and under mismatch are in the sign-off report (`build/signoff/dogif/report.json` after `make signoff`). What is not met yet is listed in `signoff/pending`.

## Start-up

`vmid` follows `vref` through the buffer's input filter, and is within 0.5% of its final value 25 us after the supply ramp at ss_cold (schematic, the `startup` deck run once at ss_cold with vmid saved). The filter must stay in the low range during that time (the range bank's off plates must not charge to mid-rail), and the benches change the range at 30 us.

## Use

The tools are ngspice 45 with the IHP SG13G2 kit in `$PDK_ROOT`, Python 3.11 and `signoff`, the sign-off command that judges the project against the specification's limits. Two commands do all the set-up and use:

```
make typical    # installs the Python packages, then runs the filter's main benches at typical
make test       # installs the Python packages, then runs the measurement tests
```

`make signoff` runs `signoff run signoff/dogif.toml`, every bench at every corner with the mismatch samples, and `.ci/run` does all of it as CI does. The last line of a sign-off run is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Layout

The switch bank and the bias mirror bank are drawn by `layout/draw.py` from the kit's own device cells, which KLayout makes, and gdstk places them and draws the wiring. `make layout` writes `build/layout/swbank.gds` and `build/layout/biasmir.gds`, and no GDS is kept in the tree. The bank's eight units are interleaved over two rows. The mirror's four PMOS outputs are drawn in their 4 um fingers, as the generator's P3 is, and interleaved about one centroid, and its three NMOS outputs are single fingers like N5. Every row ends in shorted dummies. Each drawn cell has its own configuration (`signoff/swbank.toml`, `signoff/biasmir.toml`) for DRC, LVS, extraction and one row on the cell alone, and `signoff/dogif.toml` simulates their extracted netlists in every filter bench. The script also draws guard rings, rows of cmim units, chains of rppd or rhigh segments and interleaved device pairs for the conveyor, which is not drawn yet.

| Cell | DRC errors | LVS | Wiring | Area |
|---|---|---|---|---|
| `swbank` | 0 | match | 330.8 fF | 2130.9 um2 |
| `biasmir` | 0 | match | 156.4 fF | 9177.4 um2 |

These are from `signoff run signoff/CELL.toml --only drc,lvs,pex`. `make rules` measures the kit's latch-up tie distance (LU.b) and the space beside wide metal on both files with the project's own `layout/rules.py`, and `make pictures` redraws `doc/swbank.png` and `doc/biasmir.png`. The mirror's own row reads 0.41% at tt on the extracted bank (`biasmir_match` in `signoff/biasmir.toml`). With both cells extracted, `ac` at tt gives 7.33 MHz, Q 6.30, +3.66 dB in the high range and 1.95 MHz, Q 4.73, -0.72 dB in the low range, and a range ratio of 3.753 against 3.784 with both cells simulated from their schematics, because the off units' plates carry their buses along both interleaved rows.

![switch bank](doc/swbank.png)

![bias mirror bank](doc/biasmir.png)

## Files

| Folder | Contents |
|---|---|
| `circuit/` | one SPICE subcircuit a block: `iccii`, `biasgen`, `biasmir`, `midbuf`, `swbank`, and the upper levels `dogif_core` and `dogif` |
| `bench/` | ngspice decks, one a bench, and the shared fixture |
| `measure/` | the benches' post-scripts |
| `sizing/` | gm/ID table sweep of the kit's sg13_lv devices, written to `build/sizing` |
| `layout/` | the drawing script, its KLayout helpers for device cells and pictures, and the rule measurement |
| `signoff/` | the sign-off configuration, the specification's locked limits and the pending list |
| `tests/` | tests of the measurements, and their own cases |
| `doc/` | design review and design notes |
