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
   At ss_cold the high range read Q 6.03 and +3.16 dB while the low range
   read 4.98 and -0.31 dB. The first bias generator gave 2.9 uA at ss_cold and
   6.9 uA at ff_hot against 4.6 uA at tt, and the conveyor block benches use an
   ideal 5 uA, so they did not show that the conveyors' lag is largest at
   ss_cold. The generator now stays within 0.71 to 1.33 times its tt value
   (see Bias generator), and the case is part of the next note.

Switch lead no longer cancels the conveyors' lag
   The range switches were resized so that no unit's lead exceeds 0.015 rad
   at the f0 of the range in which it conducts (see Range switch bank). The
   134 Ohm switches had cancelled about 0.054 rad of the present conveyors'
   lag per integrator. With the new switches and generator, ``ac`` reads the
   high range at Q 6.31 and +3.70 dB at tt, and at Q 6.35 to 7.21 and +3.72 to
   +4.85 dB at the other four corners, against Q 4.52 and +0.83 dB at tt
   before. The low range holds (Q 4.57 to 4.90, -0.96 to -0.46 dB) and the
   ratio reads 3.77 to 3.78. Q now spreads by 0.9 over the corners, where the
   first schematic went from 4.52 at tt to 6.03 at ss_cold. The fix is a
   conveyor with less lag of its own, and the rows stay open in
   ``signoff/pending`` until it lands. ``startup`` and ``tone`` follow the
   high-range gain (+4.0 to +5.1 dB at the five corners).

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
   longer zero resistor made it worse. With the weak-inversion generator
   (4.51 uA at ff_cold, 4.33 uA before) ``loop`` reads 56.7 degrees there.

Linearity lost at the corners with the noise redesign
   The whole sign-off run after the noise redesign read the filter's HD3 at
   ss_cold as -40.2 dBc (-50.5 before), the block bench ``iccii_hd3`` at
   ff_hot as -44.8 dBc against the project's own -50, and ``iccii_x_gain`` at
   ff_hot as -0.9697 against -0.97. The lower driver quiescent current and the
   2.9 uA bias at ss_cold are the likely causes, but neither was checked on
   its own. With the weak-inversion generator (3.59 uA at ss_cold) and the
   resized switches, ``hd3`` reads -44.8 dBc at ss_cold, and the block bench
   rows, whose bias is still an ideal 5 uA, are unchanged. Still open, and
   listed in ``signoff/pending``.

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

Divider DC path
---------------

The second conveyor keeps the capacitive divider and gives it a DC path that is
quiet at f0. Figures in this section are from ``signoff sim`` runs of the
named bench on the schematic, or from a probe deck, which says so.

Pseudo-resistor straight from Y and X
   A MOS pseudo-resistor with a fixed gate, taken from the swinging Y or X to
   m, passes a current that is exponential in the swinging terminal. With
   124 mV peak (4.8 Ut at 27 C) its average current balances only with m
   about Ut ln I0(4.8) = 82 mV below the terminal's mean, and the loop turns
   that into about 160 mV of DC error on X after a few time constants of
   full-scale signal. An anti-series pair of diode-connected PMOS is odd and
   does not rectify, but a probe deck gave it about 7e12 Ohm at ss and -40 C,
   far too weak to hold the pair's gate current. The DC average of Y and X is
   now taken by two rhigh lines into a node ``a``, which barely swings because
   X and Y are in antiphase, and the pseudo-resistor runs from ``a`` to m.

Line capacitance on X
   A probe deck gave a 1 MOhm rppd line, in eight segments, 2.05 uS and 44 fF
   at its end at 8 MHz. That is a fifth of the X node's budget, so the lines
   are rhigh, which has five times the sheet resistance for the same
   capacitance and loads its end with about 11 fF.

Replica of another length
   The first pseudo-resistor (0.15/7 um) took its gate from a 0.6/0.13 um
   replica at 25 nA and conducted 0.88 uS, not 3 nS, because the short replica
   has a threshold about 0.2 V above the long device's. ``iccii_noise`` then
   read 67 nV/rtHz at X, two thirds of it from the two pseudo-resistors. The
   pseudo-resistor is now four 0.15/2 um devices in series, and the replica is
   a 16/2 um device of the same length, which gives 3.1 nS (320 MOhm) at tt.

The pair's gate current
   A probe deck of a 32/0.25 um pair device at Vgs 0.37 V gave 2.2 pA of gate
   current at tt, 0.08 to 0.6 pA at ss and 6 to 21 pA at ff over -40 to 85 C.
   Through 320 MOhm that is up to 7 mV. The pair's reference gate ``r`` is
   therefore an exact image of m, with the same pseudo-resistor to vmid, the
   same reset switch and two capacitors to vmid equal to Cy and Cx, so gate
   current, gmin and charge injection move both gates together.
   ``divider`` reads the balance 3 us after the hold at 0.021 mV at ss_cold
   and 0.057 mV at ff_hot with the plain Miller conveyor of that step.

Feed-forward first stage
   A first stage with a slow low-noise pair integrating on a node of its own
   and a small fast pair onto the driver's gate gave 25.4 pA/rtHz in ``noise``
   at tt with 0.25 pF on X, against 27.9 for the plain Miller stage. Its
   operating point failed at ss_cold in every bench (a start-up transient
   settled at the right point, so the solver failed, not the circuit), its
   lag with R1 on X was 0.09 rad at 8 MHz and nearly none at 2 MHz, so no
   passive lead could cancel it in both ranges, and q_hi reached 8.3 at
   ff_hot. It was dropped.

Tail headroom at ss_cold
   With a 24/0.25 um pair at 50 uA a side the tail sat at 70 mV at ss_cold
   against a vdsat of 116 mV, and the tail current fell to 53 uA. A 40/0.5 um
   pair (the longer device has the lower threshold in this kit) over an
   84/1 um tail leaves 0.12 V.

Operating point of the AC benches
   With the pseudo-resistors the AC benches found no operating point by gmin
   stepping at tt. A ``.nodeset`` of m, r and a at vref, where the reset
   leaves them, lets source stepping find it, so every AC bench carries one.

Class-AB conveyor
-----------------

The conveyor that is signed off drives X from a class-AB stage. The first
stage (a cascoded 24/0.35 um NMOS pair on 65 uA, with a cascoded PMOS mirror)
drives the PMOS driver's gate g directly and the NMOS driver's gate nd through
1 pF, while a 1.6 MOhm rhigh line holds nd at the gate of a 1/8 replica that
carries Ibp, so both drivers add their gm at f0 and the driver idles at
40 uA. The compensation capacitor (120 fF on the drawn cell) runs from X to the
mirror's cascode source e4, a low-impedance node, so the pole splits without a zero in the right
half plane. Full-scale copies of both drivers, turned round by 1:1 cascoded
mirrors, give Z = -I(X). Figures in this section are from ``signoff sim`` on
the schematic at the named corner, or from a probe deck, which says so.

.. list-table:: Schematic figures of the class-AB conveyor with 100 fF, before it was drawn
   :header-rows: 1

   * - Figure
     - tt
     - worst corner
     - Run
   * - Follower margin, degrees
     - 73.0
     - 61.7 (ff_hot)
     - ``follower``
   * - Transistor lag at 8 MHz, rad
     - 0.0301
     - 0.0401 (ss_cold)
     - ``iccii_ac``
   * - Transistor lag at 2 MHz, rad
     - 0.0021
     - 0.0049 (ff_cold)
     - ``iccii_ac``
   * - X resistance, Ohm
     - 55
     - 91 (ff_hot)
     - ``iccii_ac``
   * - pm_out, degrees
     - 68.7
     - 57.3 (ff_hot)
     - ``loop``
   * - Divider balance after the hold, mV
     - 
     - 0.0076 (ss_cold)
     - ``divider``

Lead resistors against the transistor lag
   Each capacitor unit has its own rppd lead resistor. Its lead w Rl Cu
   scales with frequency as the conveyors' transistor lag does, and the low
   range's four units each carry their own, so it cancels the lag in both
   ranges. On the schematic conveyor 4/1.22 um (97 Ohm at tt, probe deck)
   gave q_hi 4.97 at tt. The drawn conveyor lags more (0.048 rad at 8 MHz in
   ``iccii_ac`` at tt, extracted, against 0.031 on the schematic), and the
   leads were sized again on it: ``ac`` at the five corners, extracted, gave
   q_hi 6.55 (tt), 7.01 (ss_cold) and 7.73 (ff_cold) with 1.22 um, 4.40 to
   4.90 with 2.8 um, and 4.37 to 5.27 with 2.5 um (180 Ohm, 0.072 rad at
   8 MHz), which is kept. The lead resistor also puts a zero at
   1/(2 pi Rl Cu), about 110 MHz, so the response at 10 f0 rises with it:
   stop_hi_err reads 5.5 to 6.1 dB with 1.22 um and 6.6 to 7.2 dB with
   2.5 um. The specification's Q and gain rows were put first at that
   step.

Response at 10 f0 set by the lead on the input node
   With a lead on both capacitors, the C2 lead's zero sits on n2, the input
   node, whose voltage then stops falling above f0 and reaches the output.
   A 1.22 um lead was the first recorded attempt (above). The second moved
   the whole lead onto C1: its units take 4/5.25 um (360 Ohm at tt) and the
   C2 plates go straight to their switches. The loop's total lead is the
   same to first order, so Q and gain hold, and the zero now sits on n1,
   inside the loop. ``ac`` at the five corners, extracted, gave stop_hi_err
   4.62 to 5.23 dB, q_hi 4.34 to 5.30, gain_hi -0.54 to +1.01 dB and the
   ratio 3.967 to 3.992 (four corners on the first version below, whose
   1 mOhm resistors changed nothing at ff_cold when rerun). It was reviewed (design review, W1 to W3) and kept. Its first version
   put ideal 1 mOhm resistors in place of the C2 leads, and ``ac`` at
   ss_cold then found no DC point at all. Wiring the plates straight to the
   switches mended it.

High-range Q at ss_bcs_cold
   With slow transistors at -40 C and low passives, ``ac`` read Q 6.97 and
   +3.49 dB at the ss_bcs_cold crossing. The C1 lead is Rl/R1 at f0 at every
   corner, but the conveyors' lag rises with f0 (9.7 MHz there) and with the
   cold, where the bias is 4.37 uA. Three recorded attempts, extracted cells:
   a longer lead (about 435 Ohm) gave Q 5.87 and +2.03 dB there and Q 3.67
   and -2.02 dB at ff_wcs_hot; a lead of 149 Ohm of rppd plus a 7-finger
   NMOS held on, which follows the transistors, gave Q 5.71 and +1.79 dB and
   3.93 to 5.62 at the other nine corners, but left the off plates near
   0.5 V at the cold corners, and ``tone`` found no transient solution at
   ss_cold; an rsil string in the bias generator, which holds the bias flat
   over temperature, gave Q 4.76 and +0.15 dB, but ss_bcs_hot then read
   Q 6.35 and +2.88 dB. None is taken, and the crossing stays listed.

   The always-on unit is 71.65 um square, 8 pF less the 0.3 pF that the
   conveyors, R3 and the wiring fix on n1 and n2, which the ratio of 3.89
   with four equal units gave. ``ac`` gives a ratio of 3.999 at tt on the
   schematic and 3.94 to 3.96 at the five corners with the three drawn cells
   extracted.

Compensation against the drawn conveyor
   With 100 fF from e4 to X the drawn conveyor's follower read 58.1 degrees
   at tt and 49.6 at ff_cold (Layout). In copies of the extracted netlist,
   120 fF gave 61.5 degrees at ff_cold and 130 fF gave 65.5, while the
   divider at 60 fF in place of 45 fF took it to 35.5 (more loop gain) and
   1 pF on each cascode gate line to its rail to 57.4. 120 fF was drawn:
   ``follower`` on the extracted cell reads 65.6 degrees at tt, 61.5 at
   ff_cold and 59.6 at ff_hot. The cost is lag, which the leads take.

Centre gain on the schematic
   The specification's centre-gain row names schematic transistors, and
   ``signoff/dogif_schematic.toml`` runs ``ac`` with every cell from its
   schematic at tt and at 1.08 and 1.32 V against -40 and 85 C for tt, ss
   (wcs) and ff (bcs). Its first run read gain_hi -2.13 dB (q_hi 3.66) at
   ss_hot_hv, against -2 dB. The conveyor's schematic then carried no wire
   loads (Wire loads kept apart from the conveyor's schematic, below), while
   the C1 leads were sized on the extracted conveyor with its 870 fF of
   wiring. The schematic conveyor lagged less (``iccii_ac`` at tt,
   0.0338 rad at 8 MHz against 0.0490 extracted), the leads over-compensated
   it, and q_hi on the schematic ran 3.66 to 4.40 over the 13 corners where
   the extracted filter gives 4.23 to 5.75 at the 11 that converge.

   The schematic now carries the drawn cell's wiring. ``layout/wireload.py``
   lumps each named net's extracted capacitance to vss (38 capacitors of
   9.6 to 59.5 fF), and ``iccii_ac`` on the schematic with them reads 0.0498,
   0.0557 and 0.0478 rad at tt, ss_hot and ff_cold against 0.0490, 0.0556
   and 0.0463 extracted. Keeping the couplings of 2 fF or more between named
   nets as capacitors of their own read 0.0511 at tt and was not taken. With
   the lumped loads the 12 corners that reach a DC point read gain_hi
   -0.99 to +1.70 dB (q_hi 4.15 to 5.67) and gain_lo -1.22 to -0.45 dB, and
   the extracted filter gives -0.85 to +1.79 dB and -1.17 to -0.46 dB at the
   11 corners of the same sweep that converge (``signoff sim`` of each
   netlist at each corner). No device changed, so the layout, the extracted
   netlists, the model's fit and the noise stand. A shorter lead alone would
   have mended the schematic and broken the drawn filter, which reads
   +1.79 dB at ff_cold_lv.

Operating point at ss_cold_hv on the schematic
   With the wire loads ``ac`` at ss_cold_hv finds no DC point on the
   schematic, and before them it found one. The difference is only the order
   of the netlist's lines. A probe deck of the ``ac`` deck's two operating
   points (both ranges, ss_cold_hv, schematic) shows it. Of four random
   orders of the conveyor's device lines, the same two fail with and without
   the wire loads. With the bench's nodesets, three of eight orders of the
   wire-load lines reach both points. Without the nodesets five of eight do,
   with nodesets on the chains' gates and inner nodes as well three of seven,
   and with one on vmid three of seven. With 125 MOhm resistors in place of
   the four pseudo-resistors six of six orders reach both points, so the
   chain is the part to change (Pseudo-resistor chains and the operating
   point at ss_cold, below). In an order that converges ss_cold_hv reads
   gain_hi -0.46 dB and gain_lo -0.86 dB. The same sweep of the extracted
   filter finds no point at ss_cold_hv, as listed, nor at tt_cold_hv.

Pseudo-resistor chains and the operating point at ss_cold
   With four 0.15/2 um pseudo-resistors in series from a to m, ``ac`` and
   ``follower`` found no operating point at ss_cold: gmin and source stepping
   failed and the transient fallback stopped on a timestep too small. Probe
   decks on the ``ac`` deck's operating point showed that ideal 250 MOhm
   resistors in place of the chains converge at once, while nodesets on every
   chain node, ``.option rshunt``, ``noopiter``, a longer ``optran`` with a
   supply ramp and an operating point taken with reset high all failed.
   ``.option method=gear reltol=1e-4`` converged through the fallback, but to a
   wrong point (divider 40 mV out of balance, f0 3.2 MHz). Two 0.15/4 um
   devices in series, the same length in all, converge directly at every
   corner and give the same filter figures at tt.

High-frequency return ratio of the follower
   The follower's return ratio stays near -2 dB from 0.4 to 1 GHz, and at
   ff_cold it crossed unity a second time at 1 GHz (+0.16 dB) with the
   four-device chains. A resistor in series with the compensation capacitor
   (0.6, 1.1 and 2.1 kOhm of rppd) made it worse, down to -10.9 degrees at
   ff_cold with 2.1 kOhm. With the two-device chains ``follower`` at ff_cold
   reads 68.3 degrees with one crossing.

Transistor lag over corners
   The lag at 8 MHz spreads by 0.0100 rad from tt to ss_cold, at the edge of
   the 0.01 rad budget, because the follower's crossing falls from 190 MHz at
   tt to 146 MHz at ss_cold with the bias (``iccii_ac``). Three attempts are
   recorded. The design as kept reads 0.0301 and 0.0401 rad. Z mirrors at
   L 0.4 and 0.6 um in place of 0.5 and 0.75 um cut the lag to 0.0239 rad
   at tt but widened the spread to 0.0108 rad. A tail of 16 units in place of
   13 (80 uA) narrowed it to 0.0074 rad but took ``pm_out`` at ff_hot to
   51.7 degrees and the follower's margin to 56.2 degrees. The row stays
   listed with its figure in ``signoff/pending`` when it misses.

Noise
   ``noise`` at tt reads 30.3 pA/rtHz with this conveyor, against the
   specification's 15. The breakdown by group from the same run is below, the
   root sum of squares of its groups matching ngspice's total within 1%. It was
   checked on R3 by hand: R3 is 12.45 kOhm at tt (probe deck on one 2.49 kOhm
   unit), whose 4kT/R is 1.154 pA/rtHz, and since R3 sits across the input
   node this is its input-referred share. ``.noise`` gives 1.149 pA/rtHz for
   the five R3 segments together.

   .. list-table:: Input-referred noise at f0 by group, schematic, ``noise`` at tt
      :header-rows: 1

      * - Group
        - pA/rtHz
      * - R1 to R4 and the lead resistors
        - 4.0
      * - vmid (mid-rail buffer)
        - 4.3
      * - Bias generator and mirror bank
        - 1.3
      * - Range switches
        - 0.3
      * - Input conveyor: X stage, Z path, divider, cascode bias
        - 14.6, 8.1, 3.2, 0.4
      * - Feedback conveyor: X stage, Z path, divider, cascode bias
        - 14.9, 8.3, 3.3, 0.4
      * - Output conveyor: X stage, Z path, divider, cascode bias
        - 15.0, 7.5, 3.3, 0.7
      * - Total
        - 30.3

   The X stage (pair, loads, cascodes and drivers) is the largest share in
   every conveyor. Its noise voltage at X goes as the square root of 1/(a gm1),
   and a gm1 is fixed by the follower's crossing and the 100 fF that X can
   carry, so a quieter first stage needs a larger X capacitance, which T2 and
   the 10 f0 row rule out, or more current than the power limit leaves. Three
   conveyor designs are recorded against this row: the plain Miller stage
   (27.9 pA/rtHz, but 48 degrees of follower margin at ff and 6.9 to 7.5 dB
   at 10 f0), the feed-forward stage (25.4 pA/rtHz, dropped for its operating
   point and Q of 8.3 at ff_hot) and this class-AB stage (30.3 pA/rtHz, every
   other row met on the schematic). The row stays listed in
   ``signoff/pending`` with its figure.

   With the three cells drawn and extracted, ``noise`` at tt reads
   33.7 pA/rtHz, 18.8 to 19.5 pA/rtHz from each conveyor (``signoff sim``
   of ``noise`` at tt, extracted). The extracted conveyor's devices carry Magic's names, so the noise
   script counts each conveyor as one group there.

Operating point of the follower bench
   With R3 of the follower bench returned to vmid, Newton found no operating
   point at tt, ss_cold, ss_hot and ff_cold, and the transient fallback left
   vmid 30 to 70 mV low, so at ss_cold the bench read a 93 MHz crossing where
   the settled conveyor has 203 MHz. Nodesets of vmid, X and Y, or of every
   conveyor node from a reset-high solution, did not help. R3 now returns to
   the bench's stiff mid-rail node, and ``follower`` converges directly at
   all five corners (schematic).

Operating point of the loop bench
   With the drawn cells extracted, ``loop`` reached its DC point at ss_cold
   only through the transient fallback (all seven analyses, and one at
   ff_cold), and signoff noted it. The bench carried reltol=1e-4 with Gear
   integration, which had once let the schematic converge there. Without
   them, dynamic gmin stepping converges at all five corners with the cells
   extracted. The fallback's point was wrong: it read pm_out 76.7 deg at
   ss_cold where the converged point gives 66.0 deg; the other four corners
   read the same to 0.001 deg (``loop``, extracted, each corner run alone).

Noise groups on the extracted conveyor
   The first sign-off run with the drawn conveyor stopped in the noise script:
   the extraction adds resistors on floating nets, whose noise vectors sit on
   the conveyor's own instance path and fitted no group. The conveyor's cell
   group now takes that path too, and the groups again add up to the total.

Divider balance after the hold, extracted
   ``divider`` read 1.73 to 3.96 mV at the five corners with the drawn
   conveyor extracted (sign-off run of commit f392e26), against 0.0004 mV at
   tt on the schematic, while the DC point's balance in ``ac`` stayed below
   0.013 mV. Cause: the extraction coupled the reset line to m by 0.426 fF and
   to r by 0.052 fF. Cutting the reset net into labelled pieces in a copy of
   the GDS and extracting each (Magic, the kit's rules) put 0.35 fF of it on
   the pseudo-resistor row's reset bus, which runs the row's length 5.9 um
   above m's strip bus with no Metal2 between them; the kit's extraction
   counts sidewall coupling out to 8 um. 0.37 fF more on m than on r is
   0.45 fC when reset falls 1.2 V, or 3.9 mV on m's 115 fF, the tt figure.
   Fix: in that row a's bus now lies first below the devices, between the
   reset bus and m (a is restored by the averaging lines, so its step decays
   and leaves no charge on m), and vmid still lies between m and r. Extracted
   again: m 0.050 fF and r 0.052 fF to reset. ``divider`` now reads
   0.035 mV at tt and at most 0.154 mV over the five corners (extracted, CI
   run of the tree that commit 5971acd holds); the row's limit is 1 mV.

Z gain at the hot corners
   ``iccii_z`` reads 0.9649 at ss_hot and 0.9696 at ff_hot against the own
   bound of 0.97, on the schematic as on the extracted cell, so the cause is
   in the circuit. Ammeters put in series with the eight driver, copy and
   mirror devices in a probe deck at ss_hot show where the 3.5% goes: the
   PMOS driver and its copy agree within 0.15%, the NMOS Z mirror gives
   2.3% less than its diode side, and the PMOS Z mirror, whose current should
   not move at DC, moves by 1%. At 1.08 V, Z swings 0.41 to 0.67 V round
   vmid for plus and minus 10 uA, and the Z cascodes are left 0.12 V (NMOS)
   and 0.17 V (PMOS) at the ends of the swing, so the mirrors' drains follow
   Z. Three recorded attempts, schematic, ss_hot and ff_hot:
   NMOS Z cascodes at half width (8.1 um), 0.968 and 0.978; at a quarter
   (4.05 um), 0.951 and 1.004; NMOS Z mirror at double width (16.2 um), 0.952
   and 0.969, or 0.964 and 0.975 with the half-width cascodes. None meets the
   bound at both corners, and none was taken into the drawn cell. The filter's
   own rows that this error reaches (centre gain, HD3) are met at every
   corner. The row stays listed in ``signoff/pending``.

Bench length
   The sign-off run of the drawn cells took 3100 s for the filter's benches
   alone, over the half hour that CI is allowed: every transient bench ramped
   the supply and waited out the 28 us hold, and the ``hd3`` bench ran at
   1 ns steps for 42 us at five corners and ten mismatch samples. ``hd3`` and
   ``tone`` now start from the DC point (the ``startup`` bench still ramps the
   supply from zero and measures the gain after the hold), and the steps are
   set from what each figure needs; each change was checked at tt against
   the finer step (``hd3`` 1 ns against 2 ns: 0.02 dB; ``startup`` 2 ns
   against 5 ns: 0.023 dB; ``tone`` 2 ns against 4 ns: under 0.001 dB;
   ``divider`` 5 ns against 10 ns at ss_cold: 0.001 mV, where 20 ns stopped on
   a too-small step). The ring-down figure changed with the start: after the
   ramp it read -59 dBc at tt, the start-up's slow settling; from the DC
   point it reads -127 dBc, the filter's own.
   The whole ``.ci/run`` then took 20 min 21 s, of which 897 s were the
   filter's benches (CI run on a clean clone of the tree that commit 5971acd holds).
   With the logic, the model, the flow and the longer ``tone`` bench added,
   and the four configurations run side by side, ``.ci/run`` took 21 min
   43 s, of which 1100 s were the filter's rows (CI run of commit 90a9ae3).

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

Mid-rail noise at the hot crossings
   ``midbuf_zout`` read 8.16 to 8.54 nV/rtHz at ff_hot_lv, ff_wcs_hot and
   ss_bcs_hot against the 8 nV/rtHz budget. A probe deck with ``.noise`` by
   device at ss_bcs_hot put about 45% of the noise power in the input pair,
   40% in the PMOS load and 10% in the input filter, and the pair sat at a
   gm/ID of 14.6 /V, in moderate inversion at 85 C. Three recorded attempts:
   a load at L = 3 um cut the load's share but slowed the mirror, and the
   worst point rose to 9.56; a tail of 28 units gave 7.91 to 8.23; a pair of
   twice the width (120/1 um) gave 6.99 to 7.30 at the crossings and 5.06 to
   7.74 at the five corners at no extra current, with ``midloop`` margins of
   66.1 to 75.4 degrees. The wide pair is taken. With it, the ``divider``
   transient at ss_cold stopped 6.05 us after the ramp on a too-small step
   at ``vref`` (CI run of commit d192c92), at the 10 ns steps that had
   served before. Steps of at most 5 ns run through, and the balance reads
   0.014 mV there.

Layout
------

``layout/draw.py`` draws ``iccii``, ``swbank`` and ``biasmir`` from the kit's
own device cells (nmos, pmos, cmim, rppd, rhigh, ptap1, ntap1), which KLayout
makes one after another, and gdstk places them and draws the wiring. Each row
is a set of multi-finger device cells whose strips and gates are wired finger
by finger. Gate contacts
rise to Metal2 buses above the row, source and drain strips drop to Metal2
buses below it, and the lowest bus lies over the row's tie bar. Metal3 straps
join the buses of one net, and a substrate ring surrounds the cell. Figures
here come from ``signoff run signoff/CELL.toml --only drc,lvs,pex`` unless a
note names another run.

In the switch bank the pairs of fingers of the eight units are spread evenly
along two rows of two islands each, and each unit's odd finger sits at an
island end. The always-on units have 75 fingers and the switched units 17, as
in the schematic.

In the mirror bank the two gate line filters lie side by side, with the PMOS
row below them and the NMOS row below that, and the four straps cross both
rows on Metal3. The PMOS outputs are 16/4 um in four fingers of 4 um, as is
the generator's reference P3, so each output is drawn in its own four fingers
and copies P3 finger for finger. The sixteen fingers form one island in the
order in, fb, out, mid, mid, out, fb, in, by pairs that share a drain, so the
four outputs have one centroid, and a finger shorted to vdd closes each end.
The NMOS outputs copy N5, one finger of 3/16 um, and stay single fingers. Two
of them share an island around their vss strip, the third stands alone, and a
shorted finger closes each end of the row. They are not split, because N5 is
not, and a narrower finger copies another current (below).

The conveyor stands in two columns on either side of a field of vertical
Metal3 straps. The first stage and the bias are left of the field, from the top:
the Miller capacitor Cc, the loads m3 and m4, their cascodes, the pair's
cascodes, the pair in a substrate ring, the divider's 2 by 2 group, the
pseudo-resistors in a substrate ring, the NMOS and PMOS bias rows, Ccn and Cibn.
The output stages are right of it: the NMOS Z mirror's cascodes and the mirror,
the PMOS driver's cascodes and the driver, Ccp, the NMOS driver and its
cascodes, the PMOS Z mirror's cascodes and the mirror, and the resistor row.
Ccp's top plate is bused below it, towards the NMOS driver, and its bottom
plate above it, towards the PMOS driver. Blocks on the left reach the straps on
Metal2 and blocks on the right on Metal4, so the two sides never meet on one
layer. A net of one column is strapped on that column's side of the field, a
net of both columns in the middle, and straps whose spans do not overlap share
a column. Every port is labelled on its Metal2 bus in the top cell, and ``x``
and ``xs`` are separate nets and pins. The cell is 112.5 by 242.9 um.

The matched groups are drawn as below. A letter is a pair of fingers around a
shared drain.

.. list-table::
   :header-rows: 1

   * - Devices
     - Drawn as
   * - m1, m2
     - one island, ABABAB BABABA, a dummy shorted to ``tail`` at each end
   * - mnx and mnc, mpx and mpc, mpd and mpz, mnd and mnz
     - one island each, ABBA or ABAB BABA, a dummy shorted to the rail at each end
   * - m1c and m2c, m3c and m4c, mpxc and mpcc, mnxc and mncc, mpdc and mpzc,
       mndc and mnzc
     - an island of two fingers for each letter, in the same interleaved order,
       and a dummy island at each end of the row
   * - m3, m4
     - one island whose six fingers run A, B, B, A, A, B one by one, the lone
       fingers at the ends with their drains outermost, and a dummy shorted to
       each end drain
   * - m6, m6c
     - an island each, beside mnx and mnc and beside their cascodes, with dummies
   * - mbn, mbna, mt
     - one island of 30 fingers, interleaved, with dummies
   * - Cy, Cx, Cr1, Cr2
     - a 2 by 2 group, Cy and Cx on one diagonal and Cr1 and Cr2 on the other
   * - Ry1 to Ry4, Rx1 to Rx4
     - eight rhigh segments in one chain from ``y`` to ``xs``, Ry1 to Ry4 then
       Rx4 to Rx1, with ``a`` taken from the middle joint
   * - Rb1 to Rb6
     - a chain of six rhigh segments beside them, 2 um apart
   * - Xmpm1 and Xmpm2, Xmpr1 and Xmpr2
     - two islands of two series fingers side by side, beside the reset
       switches and Xmrep, in a substrate ring

The cascodes of a pair have different sources, and a shared diffusion would put
a device between them, so each pair of fingers is an island of its own. Every
NMOS row has a ptap bar under it and every PMOS row an ntap bar in its NWell.

Wiring capacitance on the follower loop's inner nodes costs its margin and, in
the filter, adds lag (below). Those nodes (``g``, ``nd``, ``d``, ``e3``,
``e4``, ``f1``, ``f2``, ``tail``) are bused nearest the devices, and the
conveyor's buses are on a 1 um pitch instead of 0.6 um. These nodes, the
swinging ones (``x``, ``xs``, ``y``), the pair's inputs ``m`` and ``r`` and the
cascode gate lines ``vbpc`` and ``vbnc`` keep an empty strap column on each
side. In the pair row the dummies' ``tail`` bus lies between ``m`` and ``r``.
In the divider rows ``vmid`` lies between the ``m`` and ``r`` buses, and an
empty level separates ``r`` from ``y`` or ``xs``, so that neither midpoint
couples more to one side of the divider than to the other.

Parts for the conveyor
   The script also draws the kinds of parts that the redesigned conveyor
   needs. ``interleaved_island`` puts units of even finger counts into one
   island in common-centroid order (a driver and its copy of four fingers
   each as ABBA, four and two fingers as ABA), with a shorted dummy at each
   end. ``guarded`` puts a block inside a guard ring of ptap1 on the substrate
   or of ntap1 in an NWell that fills the ring, with a bus of the ring's net.
   ``cap_row`` places equal cmim units in the order of a pattern such as ABBA
   and brings every plate down to a bus of its net. ``resistor_chain`` placed
   straight rppd or rhigh segments side by side and joined them in series by
   Metal1 at alternate ends. It is now ``resistor_row``, which places several
   such chains in one row. They were tried on a throwaway cell that was not
   kept: an NMOS driver and copy in a ptap ring, a PMOS pair of four and two
   fingers in an ntap ring, an ABBA pair of 6 by 6 um cmim units, one
   10 by 10 um unit, three rppd segments of 1/9.42 um and two rhigh segments
   of 0.5/5 um. ``signoff extract`` and ``signoff run --only drc,lvs`` on its
   own configuration gave no DRC error and an LVS match of 14 devices and 16
   ports. The kit's PCells draw EXTBlock on both resistors and nSD on rhigh
   themselves, and ``bar 0`` does not apply, since Magic only reads the
   resistors from the GDS.

Resistor bodies on nodes of their own
   In the throwaway cell Magic gave each resistor body a node of its own,
   which holds only the body's capacitance (about 0.6 fF to the substrate for
   a rhigh segment of 0.5/5 um) and reaches the extracted netlist tied to
   ground through 1e15 Ohm. LVS is not affected, but the body's capacitance
   to the substrate is missing from the resistor's ends in simulation.

Mirror fingers narrower than the generator's
   The first mirror drew each output as four fingers of a quarter width, in a
   common-centroid row. ``biasgen_start`` at tt on the extracted mirror read
   4.99 uA on the mid-rail line and 4.35 uA on the output conveyor's sinking
   line, against 4.61 and 5.28 uA on the schematic. The reference devices are
   in ``biasgen``, which stays a schematic with single fingers of the full
   width, and the kit's model gives a narrow finger another threshold. A probe
   deck (ngspice ``op`` at tt, a 5 uA diode copied at 0.6 V) gave 5.54, 4.86
   and 4.56 uA for a 4 um NMOS copy as 1, 2 and 4 fingers, and 5.02, 5.19 and
   5.44 uA for an 8 um PMOS copy. Each output was then drawn as one finger of
   the reference's width. Since P3 became four fingers of 4 um, the PMOS
   outputs are split into the same fingers and interleaved as above, and
   ``biasmir_match`` at tt on the extracted bank reads 0.41%, as on the
   schematic.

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

Metal1 area at the series pseudo-resistor fingers
   DRC found M1.d (0.09 um2) at the diffusion shared by Xmpm1 and Xmpm2, and by
   Xmpr1 and Xmpr2, whose contact strip joins nothing else. The PCell's Metal1
   over a 0.15 um finger is 0.16 by 0.26 um. A strip without a net is now
   lengthened to 0.6 um.

Wire loads kept apart from the conveyor's schematic
   LVS refuses ``iccii`` while its schematic holds wire loads, which are ideal
   capacitors, so ``circuit/iccii.spice`` holds the devices alone. The drawn
   cell's wiring is kept in ``circuit/iccii_wires.inc`` (Centre gain on the
   schematic, above), and ``make schematic`` merges the two into the netlist
   that ``signoff/dogif_schematic.toml`` simulates.

A strap on the column of vss
   The first cut in two columns failed LVS with ``ibn`` and ``vss`` shorted.
   The strap column reserved for ``vss``, which runs the whole height, was
   marked free, so the script drew the strap of ``ibn`` on it. A reserved
   column is now never shared.

Metal3 area where a bus steps up to Metal4
   DRC found M3.d (0.144 um2) at the landing of each right-hand bus that steps
   up to Metal4, which was 0.3 by 0.4 um. It is now 0.3 by 0.5 um.

Follower margin lost to wiring
   The first cut stacked every block in one column with about 40 straps
   beside it (37,055 um2). ``signoff sim signoff/iccii.toml follower`` on it read
   45.2 degrees at tt against 73.8 on the schematic, with 70 fF of wiring on
   ``g`` and 74 fF on ``nd``. In a copy of that run with the conveyor's wiring
   capacitors deleted from the extracted netlist (a probe, not kept) the
   margin was 75.2 degrees, so the wiring alone cost it. The placement was
   then changed in the steps of the table, each read with the same bench on
   the extracted cell.

   ============================================== ========= ======= ===========
   Layout                                         Area um2  pm, tt  pm, ff_cold
   ============================================== ========= ======= ===========
   Schematic, with its wire estimates                       73.8    69.6
   One column                                     37,055    45.2
   Two columns around the straps                  27,371    52.9
   Slow nodes bused first and strapped apart      27,199    58.7    51.7
   Straps by side, buses on a 1 um pitch          26,364            46.5
   Swinging nodes and cascode gate lines apart    27,530    59.2    51.1
   Pair inputs apart, divider buses spaced        27,335    58.1    49.6
   ============================================== ========= ======= ===========

   Less wiring on ``m`` and ``r`` costs margin: their capacitance divides down
   the feedback through the divider and so lowers the loop gain. The straps
   by side and the wider bus pitch took ``m`` from 60 to 33 fF, and the
   margin at ff_cold fell although every other loop node lost wiring. With
   the fifth layout's wiring deleted net by net in copies of its ff_cold run,
   the margin rose by 7.2 degrees for ``g``, 6.4 for ``vbpc`` and ``vbnc``
   together, 4.1 for ``nd``, 3.5 for ``d``, 3.4 for ``f1`` and ``f2``, 3.1 for ``y``, ``xs``
   and ``a``, 2.5 for ``x`` and 1.9 for ``tail``, fell by 18.7 for ``m`` and
   ``r``, and reached 71.4 with all of it deleted. The last layout keeps the
   coupling between ``m`` and ``r`` at 4.1 fF instead of 7.9 fF. A variant
   with them bused side by side read 59.5 and 51.5 degrees, and Q 6.01 and
   +2.27 dB in ``ac`` at tt, against 5.90 and +2.10 dB for the layout kept.
   The margin at ff_cold stays below the 55 degrees of the specification.
   The schematic's margin rests on a loop whose inner nodes carry almost no
   wiring, and ``Ccp`` alone puts its 26 um bottom plate on ``g``.

Conveyor lag from wiring in the filter
   ``ac`` at tt on the extracted conveyor gives Q 5.90 and +2.10 dB in the
   high range, against Q 4.90 and +0.47 dB with the conveyor simulated from
   its schematic (a configuration without its layout, kept outside the
   project). ``iccii_ac`` at tt reads 0.0415 rad of lag from Y to Z at 8 MHz
   extracted and 0.0287 rad on the schematic, and the follower crossing with
   R1 falls from 198 to 161 MHz. In copies of an ``ac`` run on the fifth
   layout, deleting the conveyor's wiring brought Q from 5.91 to 4.83,
   deleting that of ``m`` and ``r`` alone to 5.13, and that of ``g`` and
   ``nd`` to 5.46. The capacitance on the divider's midpoints lowers the loop
   gain, so X lags Y further at f0, and the lag raises Q.

Results
   The table gives each cell's figures from the runs named above, on the
   sizes in ``circuit/`` now.

   ========== ========== ========= ========== ===========
   Cell       DRC errors LVS       Wiring fF  Area um2
   ========== ========== ========= ========== ===========
   swbank     0          match     330.8      2130.9
   biasmir    0          match     156.4      9177.4
   iccii      0          match     832.2      27335.4
   ========== ========== ========= ========== ===========

   ``layout/rules.py`` reads the worst N+ to tie distance as 4.05 um in
   ``swbank``, 4.71 um in ``biasmir`` and 11.01 um in ``iccii`` (LU.b allows
   20 um), and no wide line closer to its neighbour than the kit's wide-line
   space. ``biasmir_match``
   at tt on the extracted bank gives 0.407% worst deviation, 5.057 uA on
   every sourcing line and 5.021 uA on every sinking line. ``swbank_switch``
   at ff_hot on the extracted bank gives 0.368 uS off conductance and 78.3 fF
   off plate capacitance for three units, against 0.343 uS and 17.2 fF on the
   schematic (Range switch bank), because every unit's bus runs the length of both interleaved
   rows. In the filter (``ac`` at tt) the extracted cells give 7.325 MHz,
   Q 6.30 and +3.66 dB in the high range, 1.952 MHz, Q 4.73 and -0.72 dB in
   the low range, and a range ratio of 3.753. With both cells simulated from
   their schematics (a configuration without their layouts, kept outside the
   project) the same run gives 7.384 MHz, Q 6.31, +3.70 dB, 1.952 MHz and a
   ratio of 3.784. The conveyor is still the old one, so the high-range Q and
   gain miss as on the schematic.

   With the drawn conveyor as well (``ac`` at tt, the runs of the last note),
   the filter gives 7.961 MHz, Q 5.90 and +2.10 dB in the high range,
   2.014 MHz, Q 4.53 and -0.20 dB in the low range, and a range ratio of
   3.954. ``follower`` on the extracted conveyor reads 58.1 degrees at tt and
   49.6 at ff_cold, and 73.8 and 69.6 on the schematic.

Bias generator
--------------

The generator is a beta multiplier whose NMOS pair, 1 : 14 at W/L 80 and
L 2 um, runs in weak inversion (gm/ID 30 /V at tt), over six rppd units of the
filter's R1. The voltage across the string is then a fixed multiple of Ut,
2.90 Ut at tt and at ss_cold, so the current follows T/R of the filter's own
resistors. A cascode on N2, biased from a replica of N1, holds N2's drain
within 20 mV of N1's. The figures below are from ``biasgen_start`` (the
current into the buffer's diode after a 10 us ramp, schematic), and the
crossings from ``signoff sim crossings/crossings.toml biasgen_start``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Current
     - Times tt
     - T/R of rppd, times tt
     - Settling after a 10 us ramp
   * - tt
     - 5.05 uA
     - 1.000
     - 1.000
     - 5.9 us
   * - ss_cold
     - 3.59 uA
     - 0.710
     - 0.714
     - 7.7 us
   * - ss_hot
     - 5.32 uA
     - 1.052
     - 1.077
     - 7.2 us
   * - ff_cold
     - 4.51 uA
     - 0.892
     - 0.867
     - 4.7 us
   * - ff_hot
     - 6.71 uA
     - 1.328
     - 1.310
     - 8.1 us
   * - ss_cold_hv
     - 3.63 uA
     - 0.718
     -
     - 6.3 us
   * - ff_hot_lv
     - 6.56 uA
     - 1.299
     -
     - 8.4 us
   * - ff_wcs_cold
     - 3.70 uA
     - 0.732
     -
     - 4.4 us
   * - ff_wcs_hot
     - 5.51 uA
     - 1.091
     -
     - 8.3 us
   * - ss_bcs_cold
     - 4.37 uA
     - 0.865
     -
     - 6.8 us
   * - ss_bcs_hot
     - 6.50 uA
     - 1.286
     -
     - 7.4 us

Note that T/R alone gives only 0.714 at ss_cold, so the ratio's margin to
0.7 there cannot grow beyond about 2% while the current tracks the filter's
resistors. The 1 ms ramp ends at the same currents at every corner.

Ratio at ss_cold held down by moderate inversion
   The first generator gave 2.84 uA at ss_cold against 4.61 uA at tt, 0.62
   times, where T/R gives 0.71. A probe deck printing the generator's
   operating point put its pair (W/L 2) at gm/ID 13.9 /V at tt and 20 at
   ss_cold, in moderate inversion, and the string's voltage fell from 3.06 Ut
   at tt to 2.67 Ut at ss_cold, which is the whole shortfall. The PMOS
   mirror's own error was 1.5% at every corner, and the start-up device
   leaked under 1 nA into vbp except 13 nA at ff_hot, so neither moved the
   ratio. The pair is now in weak inversion as above.

Pair drain voltages
   With N2's drain at vbp, 0.2 to 0.6 V above N1's, the lv NMOS's drain
   sensitivity (about 10% a volt even at L 8 to 16 um, in a probe deck of
   single devices) left a weak-inversion pair at 0.668 at ss_cold (probe deck
   of the generator with the kit's rppd). A cascode biased from vbn moved the
   error rather than removing it (0.663, N2's drain 0.12 V below N1's at
   ss_cold). The replica cascode holds the two drains together at every
   corner and gave 0.695 at W/L 20. W/L 40 and a PMOS unit at L 4 um gave
   0.705, and W/L 80 with 14 units gives the 0.710 above.

Start-up sense on the pair's gate
   In the first weak-inversion version the start-up sense device sat on the
   pair's gate, at 0.1 to 0.3 V, and could not sink the 0.5 uA trickle. The
   kick node stayed high and the pull-down drew current from vbp, so N1
   carried 63% more than N2 (probe deck at tt). The sense device now sits on
   vbn, the strongly inverted NMOS reference.

NMOS lines above the PMOS lines
   With an NMOS reference of 2/4 um (Vgs 0.42 to 0.50 V) the NMOS outputs,
   whose drains sit a PMOS diode below vdd, ran up to 8% above the PMOS outputs
   at ff_cold (probe deck of the generator with both kinds of load). The
   reference and the NMOS outputs are now 2/16 um, whose Vgs of 0.6 to 0.78 V
   is nearer the outputs' drain voltage, and the two kinds of line agree
   within 3.2% at every corner (``biasmir_match``, ss_hot worst).

Bias mirror bank
----------------

The bank copies the generator's own units, one device a line: four PMOS
outputs of 16/4 um (four fingers) that source the conveyors' and the buffer's
NMOS bias diodes, and three NMOS outputs of 3/16 um that sink the conveyors'
PMOS diodes. ``biasmir_match`` feeds it from the real generator, loads every
line with a conveyor's bias diode, and prints each line and the worst
deviation from the mean of all seven. With the first 2/16 um NMOS unit the
worst was 0.41% at tt, 0.74% at ss_cold, 1.83% at ss_hot, 0.88% at ff_cold and
0.39% at ff_hot, and 0.31 to 1.29% over 20 mismatch samples at tt
(schematic). The own row holds every line
within 3% of the mean, which moves a conveyor's gm, and so its lag, by 3% at
most.

``biasmir_match`` includes ``circuit/biasgen.spice`` itself. In a
configuration that lists ``biasgen`` as a cell, signoff drops that include and
supplies the listed cell. In a configuration that lists ``biasmir`` alone,
the include stays in the deck and the generator is simulated from its
schematic, with its estimated wire loads (tried with a configuration of kind
analog that listed only ``biasmir``, run by ``signoff sim`` at tt).

Sinking lines low at ss_bcs_hot
   ``biasmir_match`` read 3.11% at the ss_bcs_hot crossing, where the sinking
   lines carried 6.16 uA against 6.50 uA. There N5's Vgs is 0.83 V, so its
   copies, whose drains sit at 0.52 V, are just out of saturation (3.0% low),
   and P5, which feeds N5, keeps only 0.25 V (2.1% low). Three recorded NMOS
   units of lower overdrive for N5 and its copies, schematic: 4/16 um gave
   0.93% there and 2.58% at ff_wcs_cold, 2/8 um 1.22% and 2.92%, and 3/16 um
   1.44% and 1.98%. The 3/16 um unit stays within 1.58% at the five corners
   and 1.16% over 20 mismatch samples at tt, and is taken. Drawn as one
   3 um finger it passes DRC and LVS.

Range switch bank
-----------------

Each capacitor's always-on unit is 75 fingers of 0.5 um and each switched
unit 17 fingers, all at L 0.13 um. The always-on unit carries the high range
alone, and its lead is Ron/R1 at the high-range f0. A switched unit conducts
only in the low range, where its lead is Ron/(4 R1). ``swbank_switch``
measures Ron of every unit and one R1 unit at the corner, and prints both
leads. Figures are from ``swbank_switch`` (schematic) and from the same
bench in the crossings configuration.

.. list-table::
   :header-rows: 1

   * - Corner
     - Always-on Ron
     - Lead, high range
     - Switched Ron
     - Lead, low range
     - Off, 3 units at 0 V
     - Gate delay
   * - tt
     - 19.7 Ohm
     - 0.0079 rad
     - 86.9 Ohm
     - 0.0087 rad
     - 0.005 uS, 17.2 fF
     - 0.44 ns
   * - ss_cold
     - 24.7 Ohm
     - 0.0091 rad
     - 108.9 Ohm
     - 0.0100 rad
     - 0.0001 uS, 17.3 fF
     - 0.64 ns
   * - ss_hot
     - 28.6 Ohm
     - 0.0104 rad
     - 126.0 Ohm
     - 0.0114 rad
     - 0.005 uS, 17.6 fF
     - 0.61 ns
   * - ff_cold
     - 15.2 Ohm
     - 0.0068 rad
     - 66.8 Ohm
     - 0.0075 rad
     - 0.001 uS, 17.1 fF
     - 0.33 ns
   * - ff_hot
     - 19.2 Ohm
     - 0.0085 rad
     - 84.7 Ohm
     - 0.0093 rad
     - 0.343 uS, 17.2 fF
     - 0.33 ns
   * - ss_bcs_hot
     - 28.6 Ohm
     - 0.0126 rad
     - 126.0 Ohm
     - 0.0139 rad
     - 0.005 uS, 17.6 fF
     - 0.61 ns
   * - ff_hot_lv
     - 24.3 Ohm
     - 0.0107 rad
     - 107.3 Ohm
     - 0.0118 rad
     - 0.343 uS, 17.2 fF
     - 0.43 ns

The other four crossings (ss_cold_hv, ff_wcs_cold, ff_wcs_hot, ss_bcs_cold)
lie inside these figures, with both leads at most 0.0122 rad.

Switched units at the ss_bcs_hot crossing
   With 15 fingers the switched units met every row at the five corners
   (low-range lead 0.0129 rad at ss_hot), but the crossings run read
   0.0157 rad at ss_bcs_hot, where slow transistors at 85 C meet the low
   resistors. 17 fingers give 0.0139 rad there and 0.34 uS off at ff_hot.

Off units with the plate away from 0 V
   An off switch conducts like a diode to a plate below ground. At ff_hot the
   three off units of one capacitor read 0.34 uS with the plate at 0 V,
   16.2 uS at -0.14 V and 0.031 uS at +0.14 V (``goff_us``, ``goff_neg_us``
   and ``goff_pos_us`` of ``swbank_switch``). With the signal on the plate
   the diode rectifies. A probe deck at ff_hot drove each of the three plates
   with 137 mV at 8 MHz through 8 pF: the plates took 1.21 uS from the
   signal in the first 2.5 us, while they still sat near 0 V, then charged
   themselves to +66 mV and took 0.24 uS after 80 us. So a full-scale tone
   that starts with the plates at rest sees more than the 1 uS budget for
   some tens of microseconds at ff_hot, which the row at 0 V does not show.
   Fewer fingers would leak less but miss the lead at ss_bcs_hot, and a longer
   L leaks more in this kit (a probe deck at ff_hot read 67, 103 and 244 nS
   for ten fingers at L 0.13, 0.15 and 0.2 um).

Control logic and the tone bench
--------------------------------

Figures here are from the ``rtl`` and ``flow`` benches (RTL and the stock
flow) and from ``signoff sim signoff/dogif.toml tone --corner tt`` with the
three drawn cells extracted.

Ready and short requests
   A request pulse shorter than the synchroniser's two flops let ``ready``
   rise for up to a cycle before the applied range moved. ``ready`` now also
   stays low while either synchroniser stage differs from the applied range,
   so it rises only after the settling count. The first stage can be
   metastable, and ``ready`` can then glitch, but only while the raw request
   is moving, which already makes ``ready`` fall without the clock.

Power grid of the stock flow
   The stock ihp-sg13g2 grid stopped with PDN-0185 on a 50 um core, because
   its TopMetal1 straps need more width. The core is 100 um wide (die 140 um)
   rather than a grid of our own.

One Icarus engine a process
   The first ``tone`` deck ran its two ``.ac`` searches for f0 and then the
   transient with ``dogif_ctrl`` in ``d_cosim``. Icarus's engine can start
   only once in an ngspice process, so the second analysis printed "This VVP
   simulation has already run and can not be reused" and the logic's ports
   went dead. The logic is now inside an ``.if`` on a parameter that is off
   for the ``.ac`` runs, and ``alterparam`` and ``reset`` bring it in for the
   transient only.

Clock breakpoints
   With a pulse-source clock of 1 ns edges the transient ran 19.5 min at tt,
   because every edge is a breakpoint after which ngspice restarts from a
   tenth of the distance to the next one (3928 time points in a 6 us probe
   deck against 1629 with the clock held). The clock is now a smooth
   tanh-shaped waveform with 2 ns edges that sets no breakpoint, and the
   steps are at most 8 ns. With 16 ns the run took 5 min at tt but stopped on
   a too-small step at ss_cold. With 8 ns a corner takes about 6 min on a
   busy machine, and the gains differ from those with 4 ns steps by 0.03 dB
   (high range) and 0.001 dB (low range) at tt.

Clock edges counted twice
   With the logic's input bridge at 0.35 and 0.65 of the supply, ``ready``
   rose 2 us early (47.6 us against 49.6 us), because an edge with a time
   point between the two thresholds went 0 to unknown to 1, and Verilog
   counts both as rising edges. The bridge now has one threshold at half the
   supply, and ``ready`` rises at 49.57 us.

Time reversal in the Icarus shim
   ngspice's Icarus shim stops with "time reversal" when the analog solver
   steps back by more than one tick of the simulation's precision. With
   ``timescale 1ns/1ps`` it did so by 0.15 ns round ``ready``'s rising edge,
   which voids the run. ``dogif_ctrl.sv`` now has 1 ns precision, which the
   design, without delays, does not use.

Behavioural model
-----------------

The behavioural conveyor takes its gains, X resistance and capacitances as
means between the two ranges' centres, because the drawn conveyor's Z-to-X
current ratio rises about 1% between 0.3 and 5 MHz. Its pole is fitted to the
Y-to-Z phase alone, because the X node's capacitance, whose current Z copies,
holds the magnitude up while the phase falls. The drawn conveyor's X
impedance is inductive (about 1.1 uH above 1 MHz), which the model leaves
out, and the model then reads f0 about 1% low at every corner (``model``,
extracted conveyor, schematic mirror bank and switches in both filter runs,
because a command bench receives only the conveyor's netlist).
