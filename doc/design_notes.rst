Design notes
============

These are the design failures met while the filter was brought up on
transistors, each with its cause and the fix. Every figure is from the
schematic, with the design as it stood at that step. Unless a note names
another run, a figure comes from ``signoff sim signoff/dogif.toml BENCH
--corner CORNER --samples 0`` on the bench the note names. A probe deck is a
throwaway deck, run once the same way and not kept in the tree. Figures from
the ideal stand-in conveyors (``tests/cases/ideal.toml``) are from a model and
say so.

Filter
------

Q and gain set by the switch on-resistance
   With the lag-free stand-in conveyors (a model) and 15-finger switches
   (98 Ohm), ``ac`` gave a high-range Q of 3.46 and -3.3 dB, and with the
   transistor conveyors the same
   switches gave Q 7.27 and +4.5 dB (``ac`` at tt). The cause is that the
   switch's lead, 2 w Ron Cu over the two integrators, has to cancel the
   conveyors' own lag, and both scale with frequency, so only their difference
   moves Q. We set the finger count against the transistor conveyors. Seven
   fingers (211 Ohm) gave Q 4.63 and 4.65 in the two ranges at tt. The
   conveyor's later noise redesign has less lag, and takes 11 fingers.

Benches read the filter before vmid had settled
   ``startup`` at ss_cold read +4.3 dB and ``tone`` +3.6 dB, against +2.3 dB
   from ``ac``. The buffer's input filter (400 kOhm and 10 pF behind the 10 kOhm
   source) makes vmid rise with a time constant of about 4.6 us. A probe deck,
   the ``startup`` deck run to 37 us with vmid saved, showed vmid at 0.39 V of
   its final 0.54 V at 7 us, where the tone started. vmid is within
   0.5% 25 us after the ramp at ss_cold, so every transient now changes the
   range at 30 us and starts its tone 2 us later. The start-up time goes into
   the datasheet, and the control logic must hold the low range at least that
   long after reset.

Loop sign judged where the filter loop still acts
   The ``loop`` post-script refused the feedback and output conveyors with
   "not negative feedback at 1 MHz". With the filter loop opened at one Y, the
   conveyor under test still reaches its own probe through the other two
   conveyors, the open integrators on n1 and n2, and vmid. Below f0 that path
   dominates the return ratio (-4.7 at 1 kHz for the feedback conveyor, from
   ``loop`` with its sweeps started at 1 kHz). The
   sign is now judged at the first point above 3 f0, where the follower loop
   alone sets it, and a test with such a path below the floor was added.

Operating point of the mid-rail loop bench at ss_cold
   ``midloop`` stopped at ss_cold with "timestep too small" in the operating
   point. ``.option method=gear reltol=1e-4`` let ngspice's transient fallback
   converge, but the sign-off run noted that the operating point came only
   from that fallback, and with the noise-redesigned conveyor it gave 67.2
   degrees where a true DC solution gives 69.5. A ``.nodeset`` of vmid at vref
   lets source stepping find the DC operating point at every corner, so the
   bench uses that.

Output conveyor's Z current includes its capacitive X current
   The output conveyor drives 12.45 kOhm, five times R1, so the current into
   the capacitance on its X (its divider capacitor, its Miller capacitor and
   the feedback conveyor's Y) is a larger share of its X current than in the
   other two, and Z copies it. A probe deck, the ``ac`` set-up at tt printing
   the output current over the R4 current, read 1.05 at 1 MHz and 1.34 at
   0.62 rad at 8 MHz, a time constant of about 14 ns, so
   the high range read +1.38 dB and the low range -0.23 dB at tt. A low-pass in
   front of the output conveyor's Y would cancel it, but its resistor and the Y
   capacitance damp n2 in the high range alone. R4 is instead five and a half
   units (the half as two units in parallel), which gives +0.83 and -1.00 dB at
   tt and a pass error of 1.05 dB in ``tone``. The spread over corners remains
   (``gain_hi`` +3.16 dB at ss_cold).

High-range Q and gain at ss_cold
   At ss_cold the high range reads Q 6.03 and +3.16 dB while the low range
   reads 4.98 and -0.31 dB. The bias generator gives 2.9 uA at ss_cold and
   6.9 uA at ff_hot against 5 uA at tt, and the conveyor block benches use an
   ideal 5 uA, so they did not show that the conveyors' lag is largest at
   ss_cold. Still open, and listed in ``signoff/pending``.

Conveyor
--------

Figures without a filter bench named are from the block benches ``iccii_ac``,
``iccii_z``, ``iccii_hd3`` and ``iccii_noise``.

Noise
   The first conveyor gave 33.6 pA/rtHz input-referred for the filter at tt
   (``noise``), against the specification's 15. A probe deck with the same
   .noise at f0, summed by group, put each conveyor at
   about 19 pA/rtHz, with the PMOS load (L 0.25, whose flicker noise at 8 MHz
   was as large as its thermal noise), the pair, the divider resistors and the
   Z path (half-scale copies and a doubling mirror) in about equal shares.
   Three recorded attempts (pair current 60 to 100 uA, load at L 0.5,
   full-scale Z copies with 1:1 mirrors, driver quiescent current 40 to 30 uA,
   divider capacitors 0.25 to 0.325 pF, bias line filters) gave 23.0, 22.9 and
   23.0 pA/rtHz. The design kept reads 23.7. The divider resistors alone give
   6.1 pA/rtHz a conveyor, because a long rppd line at 8 MHz has about 2.1 uS of
   noise conductance a side whatever its length (its own capacitance to
   substrate makes it a distributed line). Only a larger divider capacitor
   lowers it, and that capacitor lowers the range ratio on n1 and n2 and raises
   the output conveyor's gain. Still open, and listed in ``signoff/pending``.

Q collapse with full-scale copies
   Full-scale Z copies and the larger capacitor currents took the conveyors'
   lag away and Q fell to 2.7. 30 fF on each Z mirror diode and 11 switch
   fingers (134 Ohm) put Q back at 4.5.

Bias noise
   The tail repeats the bias diode 21 times, and the bias mirror's noise
   reached Z at about 2 pA/rtHz through it. 2 pF on ``ibn`` puts the diode's
   pole near 5 MHz. The pair's cascode gate carried the same noise through its
   30 kOhm, and 1 pF from that gate to the tail removes it.

HD3 at low driver current
   With 20 uA of driver quiescent current the filter's HD3 was -47 dBc.
   30 uA gives -61.5 dBc at tt.

Current bleed past the load
   A fixed-resistor bleed past the PMOS load starved the load at ss_cold,
   because its current does not follow the bias. A bleed that tracked the bias
   broke the operating point of ``midloop``. The design has no bleed.

Output conveyor margin at ff_cold
   The output conveyor's margin fell to 53.5 degrees at ff_cold. A Miller
   capacitor of 0.44 pF with 4.2 kOhm brought it back to 58 degrees, and a
   longer zero resistor made it worse.

Linearity lost at the corners with the noise redesign
   The whole sign-off run after the noise redesign read the filter's HD3 at
   ss_cold as -40.2 dBc (-50.5 before), the block bench ``iccii_hd3`` at
   ff_hot as -44.8 dBc against the project's own -50, and ``iccii_x_gain`` at
   ff_hot as -0.9697 against -0.97. The lower driver quiescent current and the
   2.9 uA bias at ss_cold are the likely causes, but neither was checked on
   its own. Still open, and listed in ``signoff/pending``.

Operating point of the loop bench at ss_cold
   After a 1% width change ``loop`` failed its operating point at ss_cold,
   with gmin and source stepping failing and the fallback transient stopping
   on a small timestep. The bench uses ``.option method=gear reltol=1e-4``.

Cascode gate drift at 85 C
   A triode device in place of the cascode-bias diode let the main devices'
   drain voltage drift to 0.32 V at 85 C. A diode at the cascodes' own current
   density over 43 kOhm holds every main device near 0.2 V.

Pair cascode headroom
   A cascode gate at a fixed level left the pair too little drain voltage at
   ss_cold. The gate now rides one replica Vgs and 30 kOhm above the tail, so
   the pair keeps about 0.14 V at every corner while vmid moves with vdd.

No degeneration under the pair
   A linearised pair would need about 100 uA each for the same noise, and no
   degeneration fits under the pair at 1.08 V and -40 C, so the pair compares
   the midpoint of Y and X with vmid through a resistor and capacitor divider
   and never sees the signal swing.

Mid-rail buffer
---------------

The figures of this section were read with the buffer's block bench
``midbuf_zout`` and with ``midloop``, on the conveyors of that time.

Output impedance at 8 MHz
   The first buffer had 112 Ohm at 8 MHz from a class-A output stage and a
   large Miller capacitor. A push-pull output stage, whose sink gate takes the
   first stage's swing through a capacitor, and a smaller Miller capacitor
   brought it to about 20 Ohm.

Resistive part of the output impedance
   The real part was 12 Ohm, from the pair's own output resistance in the
   closed loop. A cascode on the pair's output side and a larger gate resistor
   Rg on the output sink brought it to about 2 Ohm at tt.

Noise at vmid
   The first version had 10.3 nV/rtHz at vmid from 2 to 8 MHz. A long, strongly
   inverted PMOS load and a 400 kOhm, 10 pF input filter (large R, modest C is
   the quieter choice above the corner) brought it to 7.65 nV/rtHz at tt. It
   reads 9.5 nV/rtHz at ss_hot, above the project's own 8 nV/rtHz budget,
   which is set at typical.

Cascode headroom at ss_hot
   A cascode on the diode side of the first stage starved the load's diode at
   ss_hot. It was removed. The unequal drain voltages cost about 5 mV of
   systematic offset.

Load in triode at ff_hot, and the cascode gate
   A load device entered triode at ff_hot, and the first cascode gate level did
   not hold at every supply. The cascode gate now comes from a divider at five
   sevenths of vdd, a quarter volt above the input at every supply.

Wide PMOS fingers
   PMOS single fingers much wider than 16 um gave a threshold up to 0.3 V
   higher in the kit's model, so every PMOS finger is at most 4 um.

Margin with the conveyors on vmid
   The conveyors' vmid gates on the output cut the margin to 54 degrees. A
   nulling resistor several times the output stage's 1/gm adds lead near the
   crossing and gives 66 to 70 degrees over the corners.

Layout
------

``layout/draw.py`` draws ``swbank`` and ``biasmir`` from the kit's own device
cells (nmos, pmos, cmim, ptap1, ntap1), which KLayout makes one after another,
and gdstk places them and draws the wiring. Each row is a set of multi-finger
device cells whose strips and gates are wired finger by finger. Gate contacts
rise to Metal2 buses above the row, source and drain strips drop to Metal2
buses below it, and the lowest bus lies over the row's tie bar. Metal3 straps
join the buses of one net, and a substrate ring surrounds the cell. In the
switch bank the pairs of fingers of the eight units are spread evenly along
the row, and a unit's odd finger sits at an island end. Figures here come from
``signoff run signoff/CELL.toml --only drc,lvs,pex`` unless a note names
another run.

Mirror fingers narrower than the generator's
   The first mirror drew each output as four fingers of a quarter width, in a
   common-centroid row. ``biasgen_start`` at tt on the extracted mirror read
   4.99 uA on the mid-rail line and 4.35 uA on the output conveyor's sinking
   line, against 4.61 and 5.28 uA on the schematic. The reference devices are
   in ``biasgen``, which stays a schematic with single fingers of the full
   width, and the kit's model gives a narrow finger another threshold. A probe
   deck (ngspice ``op`` at tt, a 5 uA diode copied at 0.6 V) gave 5.54, 4.86
   and 4.56 uA for a 4 um NMOS copy as 1, 2 and 4 fingers, and 5.02, 5.19 and
   5.44 uA for an 8 um PMOS copy. Each output is now one finger of the
   reference's width, two outputs share an island around their rail strip, and
   a shorted dummy closes each row. ``biasgen_start`` then reads 4.61 and
   5.28 uA, as on the schematic. A common-centroid mirror needs the reference
   devices split into the same fingers as the outputs, in the schematics of
   both cells, and ``MIRROR_SPLIT`` in the script then draws it.

Driver gates left open
   The first switch bank failed LVS with two more NMOS and one more PMOS than
   the schematic. In the drivers ``rb`` is a gate net and a drain net of the
   same row, and the script kept one bus a net, so the gate bus of ``rb`` was
   never drawn and the second inverter's fingers had floating gates. Buses are
   now kept by side and net.

Tie vias on top of strip vias
   DRC found V1.a at the ends of the switch row's tie bar, where a tie via
   overlapped the Via1 of a source strip and the two made one cut that was not
   square. The tie gets its own vias only 0.45 um clear of a strip's.

Bus extensions beside the drivers
   A trial of the switch bank with 75-finger fixed units and 17-finger switched
   units in two rows, in a copy of the project with those sizes in the
   schematic, failed M2.b and M2.e. The straps of the unit nets stood
   right of the rows, beyond the drivers' straps, so the rows' bus extensions
   ran beside the drivers' own buses. The unit straps now stand left of the
   rows.

Results
   The table gives each cell's figures from the runs named above, on the
   sizes in ``circuit/`` at the time.

   ========== ========== ========= ========== ===========
   Cell       DRC errors LVS       Wiring fF  Area um2
   ========== ========== ========= ========== ===========
   swbank     0          match     125.6      1244.9
   biasmir    0          match     78.5       8619.6
   ========== ========== ========= ========== ===========

   ``layout/rules.py`` reads the worst N+ to tie distance as 4.05 um in
   ``swbank`` and 6.71 um in ``biasmir`` (LU.b allows 20 um), and no wide line
   closer to its neighbour than the kit's wide-line space. ``swbank_switch``
   at ff_hot on the extracted bank gives 0.222 uS off conductance and 42.4 fF
   off plate capacitance for three units, against 0.222 uS and 11.4 fF on the
   schematic, because every unit's bus runs the length of the interleaved row.
   In the filter (``ac`` at tt with both cells extracted) the range ratio reads
   3.767 against 3.780 on the schematic.
