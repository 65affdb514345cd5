Design review
=============

The plan was reviewed before any circuit was drawn, by reading it against the
requirements and by ideal-element and behavioural models in numpy. No transistor
circuit was simulated in the review. A second reading of the plan later added
three cases (S1 to S3), and the review of the first schematic added T6 and
T11 on the bias generator and the range switches. The table keeps each
failing case, what was changed, and the test or run that now covers it, and
whether it is met on the schematic or listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Mixer output capacitance (0.5 pF) on the X node of ``xin`` acts as
       damping. With ideal conveyors Q = 3.84 and the centre gain is -2.35 dB.
     - serious
     - The input goes to n2, where the mixer's C adds to C2 and its 200 kOhm
       sits across R3.
     - ``tests/test_known_answer.py``: ideal conveyors around the bench source
       give Q 4.75 and -0.52 dB (passes). Rows ``gain_hi`` and ``q_hi`` at
       every corner (``gain_hi`` pending at ss_cold).
   * - R2
     - A lead capacitor on an X node also cuts the follower's phase margin
       (0.1 pF costs 23 degrees for 0.7 degrees of lead).
     - serious
     - No capacitor on X. The lead is the on-resistance of each unit's ground
       switch, equal for every unit, so it scales with frequency in both
       ranges.
     - ``ac`` and ``loop`` at every corner. Rows ``pm_*`` met on the
       schematic. Row ``q_hi`` is missed at every corner (6.31 to 7.21) since
       the switches were resized under T11, because the present conveyor's lag
       is no longer cancelled (listed in ``signoff/pending``).
   * - R3
     - An input pair that compares Y or X with vmid sees 124 to 137 mV and
       compresses. Models gave HD3 of -20 to -33 dBc and a sustained
       oscillation after a burst.
     - serious
     - The pair never sees the signal swing (see the conveyor's input stage).
     - Block bench ``iccii_hd3`` at every corner (own row ``iccii_hd3``),
       rows ``hd3`` and ``hd3_mismatch``, and the ring-down residue that
       ``hd3`` prints (own row ``ringdown``). All met on the schematic.
   * - R4
     - The bench returned the mixer and load through the 10 kOhm vref source,
       so vref swung 11 to 30 mV and Q read 16% high.
     - serious
     - Mixer and load return to a stiff bench node at vdd/2. Only the IP's
       ``vref`` pin sees 10 kOhm.
     - One recorded ``ac`` run both ways at tt, in the README. The plan's
       expectation that the two agree within 1% was wrong: with the
       transistor filter (schematic, ``ac`` at tt with and without
       ``--at return_through_vref=1``) f0 moved 1.5% and Q 4.4% in both ranges
       when the mixer and load returned through the vref source.
   * - R5
     - Power-up in the high range lets the off plates charge to vmid, so the
       first change to the low range kicks n1 and n2 by about 0.4 V.
     - serious
     - Power-up and reset hold the low range. Every transient ramps the supply
       in the low range.
     - ``startup`` and ``tone`` at every corner (rows ``startup`` and
       ``main``, pending at ss_cold).
   * - R6
     - An off switch conducts I_off/Ut at Vds = 0. At ff_hot a wide switch
       gives 0.6 to 9 uS, and each uS costs 2.5% of Q.
     - serious
     - Three off units together below 1 uS and 150 fF per capacitor at
       ff_hot.
     - ``ac`` prints the plate voltage and off conductance (own rows
       ``off_g_c1`` and ``off_g_c2``). Block bench ``swbank_switch`` (own
       rows ``sw_goff`` at ff_hot and ``sw_coff``). All met (0.34 uS and
       17.6 fF at worst). With the plate at -0.14 V the same units read
       16.2 uS at ff_hot, and a full-scale tone takes about 1.2 uS until the
       plates have charged themselves positive (design notes, Range switch
       bank).
   * - R7
     - With the filter closed, the follower's return ratio crosses unity at
       the filter's own resonance, so the margin reads -13 or 347 degrees.
     - serious
     - ``loop`` opens the filter at the conveyor's Y with a large L and C, and
       reads the one crossing above 3 f0.
     - ``tests/test_margin.py`` (two crossings fail), rows ``pm_in``,
       ``pm_fb`` and ``pm_out``, met. The sign of the loop is judged at the
       floor, because below f0 the other conveyors reach the probe through
       vmid and the open integrators.
   * - R8
     - A fixed 8 MHz tone reads -6.7 to -7.4 dB at corners where passives alone
       move f0 by up to 23%.
     - serious
     - Every deck that needs f0 finds it with its own .ac first.
     - ``tests/test_passband.py`` (a tone 20% off the nominal centre), rows
       ``startup`` and ``main``.
   * - R9
     - Common-source Z copies that share the driver's gate make an ICCII+.
       The filter response is the same, so no filter row sees it.
     - serious
     - Each Z half crosses to the opposite device type.
     - Block bench ``iccii_z`` (own row ``iccii_z_gain``, met).
   * - R10
     - The filter loads vmid with about -150 to -300 Ohm near f0, so a resistive
       buffer output moves Q by about 0.5% per ohm.
     - serious
     - ``midbuf`` output impedance at 8 MHz at most 30 Ohm, real part at most
       5 Ohm.
     - ``midloop`` prints the output impedance at 8 MHz (own row
       ``mid_zout_loaded``). Rows ``pm_mid`` and ``q_hi``, met. The filter's
       load on vmid was read as +350 to +440 Ohm by a throwaway deck on the
       core with the ideal stand-in conveyors (a model, not the schematic),
       not the plan's negative value, so the limit stands as a budget.
   * - T6
     - The block benches bias the conveyor with an ideal 5 uA, while the
       first generator gave 2.84 uA at ss_cold and 6.90 uA at ff_hot.
     - serious
     - A weak-inversion generator that follows T/R of rppd, within 0.7 to 1.5
       times its tt value at every corner.
     - ``biasgen_start`` at every corner (own rows ``bias_start_fast`` and
       ``bias_start_slow``, 0.710 to 1.328 times the 5.05 uA at tt, met) and
       at the six crossings (0.718 to 1.299). The conveyor's block benches
       still use an ideal 5 uA.
   * - T11
     - A lead of 0.015 rad for every unit needs 44 to 54 fingers a switch,
       and the off units then leak about 1 uS at ff_hot.
     - serious
     - Each unit's lead is budgeted at the f0 of the range in which it
       conducts. The always-on unit is 75 fingers, the switched units 17.
     - ``swbank_switch`` at every corner (own rows ``sw_lead_hi`` and
       ``sw_lead_lo``, at most 0.0104 and 0.0114 rad, met) and at the six
       crossings (at most 0.0126 and 0.0139 rad).
   * - S1
     - The f0, ratio and Q rows are judged on schematics. Wiring on the X
       driver and Z copy gates can add 0.02 rad of lag and take Q from 5.9 to
       6.7 with every row still green.
     - serious
     - A configuration of kind analog runs ``ac`` at every corner on
       ``dogif_core`` with the three extracted cells under the same limits,
       and ``model`` is compared with its f0.
     - Not built yet: the layout does not exist (``extracted_core`` in
       ``signoff/pending``).
   * - S2
     - The control logic can release the high range before bias and vmid have
       settled, because its count only delays ``ready``.
     - serious
     - After reset the logic holds ``range_lo`` high for a start-up count
       sized from the slowest bias and vmid settling, then starts the settling
       count. Its bench requests the high range during reset.
     - Not built yet (``logic`` in ``signoff/pending``). The case holds: a
       ``startup`` run at ss_cold (schematic) with a long record and vmid
       saved showed vmid at 0.39 V of
       its final 0.54 V 7 us after the ramp, and within 0.5% only after
       25 us, far beyond the 5.4 us that the plan's count leaves. The benches
       now change the range at 30 us.
   * - S3
     - ``ready`` stays high for the two synchroniser clocks after a new range
       request, so the system can accept the old range.
     - serious
     - ``ready`` goes low as soon as the raw request differs from the applied
       range, until the settling count ends.
     - Not built yet (``logic`` in ``signoff/pending``). The logic bench must
       check ``ready`` on the first clock after a request.

Minor findings
--------------

The block currents summed above the old total, so the supply budget is now
1.18 mA with the crossed Z copies. The Z output resistance costs Q R1/rz of Q
per node, which sets its budget at 2 MOhm. The 10 kOhm vref source would add
7.3 pA/rtHz unfiltered, so ``midbuf`` filters its input. Each 0.1 pF fixed on
n1 or n2 costs 0.9% of the range ratio, so the budget is 0.3 pF per node
beyond the mixer. The range switch's on-resistance rises about 1.6 times from
ss_cold to ss_hot, and that spread is budgeted as lead at every corner.
