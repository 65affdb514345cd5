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
     - ``ac`` and ``loop`` at every corner. Rows ``pm_*`` and ``q_hi`` met
       on the schematic with the class-AB conveyor and the lead resistors of
       T1 (``q_hi`` 4.56 to 5.65).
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
     - Power-up and reset hold the low range, and the settling count is
       16 us. ``dogif_ctrl`` holds it for its start-up count whatever range
       is requested.
     - ``startup`` at every corner, and ``tone``, which ramps the supply
       with the logic in ``d_cosim``, switches high to low after ``ready``
       and reads each tone from ``ready``'s rise (rows ``startup`` and
       ``main``, met at every corner).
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
     - Block bench ``iccii_z`` (own row ``iccii_z_gain``: the polarity is
       right at every corner; the gain misses 0.97 at ss_hot and ff_hot, listed
       in ``signoff/pending``).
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
     - ``signoff/dogif.toml`` simulates the three drawn cells extracted in
       every filter bench, so ``f0_hi``, ``f0_ratio``, ``q_hi`` and their
       mismatch rows are judged on them. The extracted conveyor raised Q at tt
       from 4.90 to 5.90 with the first leads, as this case foresaw, and the
       leads were sized again on it. ``model`` fits the conveyor from the
       extracted cell at every corner and reads the high-range f0 within
       0.78 to 1.03% of the transistors' (met).
   * - S2
     - The control logic can release the high range before bias and vmid have
       settled, because its count only delays ``ready``.
     - serious
     - After reset the logic holds ``range_lo`` high for a start-up count
       sized from the slowest bias and vmid settling, then starts the settling
       count. Its bench requests the high range during reset.
     - The case held: a ``startup`` run at ss_cold (schematic) with a long
       record and vmid saved showed vmid at 0.39 V of its final 0.54 V 7 us
       after the ramp, and within 0.5% only after 25 us, far beyond the
       5.4 us that the plan's count leaves. ``dogif_ctrl`` holds the low
       range for 512 clocks (32 us); the ``rtl`` bench requests the high
       range during reset (``logic``, 0 failures), and ``tone`` runs the
       logic through ``d_cosim`` from power-up at every corner, with the
       high range requested during reset (``main``, met).
   * - S3
     - ``ready`` stays high for the two synchroniser clocks after a new range
       request, so the system can accept the old range.
     - serious
     - ``ready`` goes low as soon as the raw request differs from the applied
       range, until the settling count ends.
     - The ``rtl`` bench checks ``ready`` on the first clock after every
       request against a reference model (``logic``, 0 failures), and the
       planted fault ``ready_after_sync``, which makes ``ready`` wait for
       the synchroniser, fails it.

Review of the first schematic
-----------------------------

The first schematic was reviewed from its netlists, its sign-off report and its
``ac`` data (T1 to T8), and the revised plan was read again (T9 to T12; T6 and
T11 are in the table above). Figures marked schematic are from ``signoff sim
signoff/dogif.toml BENCH --corner CORNER --samples 0`` on the class-AB conveyor
before it was drawn. The review of the conveyor's redesign follows in the next
table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Q rested on cancelling the X capacitance copied to Z against 30 fF of
       added lag and a 134 Ohm switch lead. Ron and the transistor lag move
       over corners, so Q read 4.52 at tt and 6.03 at ss_cold, and 4.11 to
       5.06 under mismatch.
     - serious
     - No capacitor added for lag. Each switch lead within 0.015 rad in its
       own range, each conveyor's lag within 0.01 rad of tt, and the lag that
       remains cancelled by a 97 Ohm lead resistor in series with every
       capacitor unit, which scales with frequency in both ranges.
     - Rows ``q_hi``, ``gain_hi``, ``gain_lo`` and their mismatch rows; own
       rows ``sw_lead_hi``, ``sw_lead_lo``, ``lag_hi`` and ``lag_lo``. With the
       three cells extracted q_hi is 4.37 to 5.27 at the five corners. The
       drawn conveyor's lag spreads 0.015 rad from tt to ss_cold (``lag_hi``,
       listed in ``signoff/pending``).
   * - T2
     - About 1.1 pF on the output conveyor's X was copied to ``iout``: the
       high range read -17.6 dB at 100 MHz against the ideal -35.7 dB, and
       the two ranges' gains differed by 1.8 dB.
     - serious
     - A class-AB X stage with 100 fF of compensation to the mirror's cascode
       source, a 45 fF divider and rhigh averaging lines. The X node carries
       about 0.24 pF by a count of the netlist's capacitors and device drains,
       the next conveyor's Y included.
     - Own rows ``stop_hi`` and ``stop_lo`` at every corner: 4.3 to 4.9 dB and
       0.6 to 0.7 dB from the ideal biquad on the schematic, against 6 dB. On
       the drawn conveyor the lead resistors that cancel its larger lag add a
       zero near 110 MHz, and ``stop_hi`` reads 6.6 to 7.2 dB, listed in
       ``signoff/pending``.
   * - T3
     - Noise read 23.7 pA/rtHz. The divider's rppd lines gave 6.1 pA/rtHz a
       conveyor, and a per-device breakdown looked implausible.
     - serious
     - Pseudo-resistor DC path (3 pA/rtHz a conveyor for the whole divider).
       A breakdown by group that must add up to the ``.noise`` total, checked
       on R3 by hand (1.154 against 1.149 pA/rtHz).
     - ``noise`` prints each group. 30.3 pA/rtHz on the schematic, the X stage
       about 15 pA/rtHz a conveyor. Three conveyor designs are recorded in the
       design notes, and the row is listed in ``signoff/pending``.
   * - T4
     - The range ratio read 3.75 to 3.78 with 0.55 pF fixed on n1 and n2.
     - moderate
     - The always-on unit is 71.65 um square, 8 pF less the 0.3 pF fixed on
       each node.
     - ``f0_ratio`` and its mismatch row: 3.988 to 4.005 on the schematic,
       3.94 to 3.96 at the five corners with the three cells extracted.
   * - T5
     - ``pm_out`` read 57.5 degrees at ff_cold before layout.
     - moderate
     - The class-AB stage splits the poles at e4.
     - ``pm_out`` on the extracted conveyor, and the conveyor's own ``pm``
       from ``follower`` in ``signoff/iccii.toml``. Schematic: ``pm_out``
       57.3 degrees at ff_hot, ``follower`` 61.7 to 74.5 degrees. Extracted,
       with 120 fF of compensation: ``pm_out`` 56.2 degrees at worst,
       ``follower`` 59.6 to 65.6 degrees at tt, ff_cold and ff_hot.
   * - T7
     - At ss, -40 C and 1.32 V with other mixer impedances no DC point was
       found except by the transient fallback.
     - moderate
     - Nodesets of the divider nodes in every AC bench, and two 0.15/4 um
       pseudo-resistors in series in place of four 0.15/2 um, which let
       Newton converge at ss_cold where every stepping method had failed.
     - ``make crossings`` records how each bench reached its DC point
       (``crossings/results.md``). With the drawn conveyor extracted, ``ac``
       at ss_cold_hv again finds no DC point with any of the three mixer
       impedances, while the five sign-off corners converge by gmin
       stepping. Listed in ``signoff/pending`` (``crossings``).
   * - T8
     - ``make typical`` ran the mismatch samples and stopped at the first
       missed row.
     - minor
     - It runs every main bench once at tt without samples, prints each
       figure with its row, and fails only when a bench cannot run.
     - The README's first command.
   * - T9
     - Compensation taken off X would leave X a pole of its own, and 55
       degrees then costs at least 0.18 rad of lag.
     - serious
     - Pole splitting kept, with the capacitor on the cascode source, so the
       follower crosses at 146 to 338 MHz and the lag at 8 MHz is 0.030 rad
       at tt.
     - ``follower``, ``loop`` and ``iccii_ac`` at every corner.
   * - T10
     - A fixed term counted in R3 misses the low range by four times.
     - serious
     - R3 and R4 are five units each with no correction. The lead resistors
       are the only phase term, and they scale with frequency in both ranges.
     - ``ac`` in both ranges: q_lo 4.10 to 4.60, gain_lo -0.86 to -0.14 dB on
       the schematic.
   * - T12
     - A GOhm divider path cannot settle within the start-up hold.
     - serious
     - A reset switch shorts each pseudo-resistor and its image during the
       hold.
     - Own row ``divider_hold`` at every corner (0.0076 mV at ss_cold on the
       schematic, limit 1 mV) and ``startup`` at every corner. With the drawn
       conveyor extracted the row read 1.73 to 3.96 mV, from the reset line's
       coupling to m; with a's bus moved between them it reads 0.035 mV at
       tt and at most 0.154 mV over the five corners (extracted, CI run of
       the tree that commit 5971acd holds; design notes, Divider balance after the hold,
       extracted); the DC point's balance (``divider_dc``) is met.

Review of the conveyor's redesign
---------------------------------

The proposed input stage and X node (capacitive divider with a DC path quiet
at f0, Miller compensation within 0.25 pF on X) were reviewed before they were
designed in, from probe decks of single devices and passives on the kit's
corner libraries and numpy models fed with their figures (U1 to U11). No
transistor conveyor was simulated in that review. The conveyor that was then
designed, the class-AB stage, was reviewed again on its schematic (V rows).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - With Miller compensation on X and 1 mS of pair gm the output
       conveyor's follower had 27 to 31 degrees (model).
     - serious
     - Compensation from X to the mirror's cascode source e4, which splits
       the poles with 100 fF and a 24/0.35 um pair on 65 uA.
     - ``follower`` at every corner: 61.7 to 74.5 degrees on the schematic.
   * - U2
     - The rppd divider lines alone spent most of the 0.25 pF on X.
     - serious
     - rhigh lines (about 11 fF at their end) and 45 fF divider capacitors.
     - Own rows ``stop_hi`` and ``stop_lo``.
   * - U3
     - A follower slow enough to be stable brings back the lag of T9.
     - serious
     - The class-AB stage crosses at 146 to 338 MHz at every corner.
     - Own rows ``lag_hi`` and ``lag_lo``, and ``q_hi`` at every corner.
   * - U4
     - The X noise line of 4 pA/rtHz a conveyor needs about 4.4 mS of pair
       gm and breaks the power limit.
     - serious
     - Not met. Stability, Q and the 10 f0 row were kept, as the review
       advised, and the noise row is listed with its analysis.
     - ``noise``: the X stage gives about 15 pA/rtHz a conveyor on the
       schematic.
   * - U5
     - The Z path alone reaches 8 pA/rtHz a conveyor, 15.3 pA/rtHz for the
       filter with resistors and vmid.
     - serious
     - Not met. Full-scale copies at 40 uA are kept for HD3.
     - ``noise``: the Z path gives 7.5 to 8.3 pA/rtHz a conveyor.
   * - U6
     - The divider DC path misses its 0.5 pA/rtHz line.
     - minor
     - Carried in the budget: about 3.2 pA/rtHz a conveyor for the whole
       divider, lines and image included.
     - ``noise``, divider groups.
   * - U7
     - A replica of another geometry gives 130 times the pseudo-resistor's
       intended conductance.
     - serious
     - The replica is of the pseudo-resistor's length (16/2 um against
       0.15/4 um devices) and is fed 20 nA.
     - ``noise``, divider groups, and ``divider``.
   * - U8
     - A 32/0.25 um pair leaves the tail without headroom at ss_cold.
     - serious
     - Pair at 24/0.35 um over a 104/1 um tail.
     - ``follower``, ``ac`` and ``startup`` at ss_cold.
   * - U9
     - The AC benches may take a wrong operating point without an error.
     - serious
     - Nodesets of m, r and a at vref in every AC bench, ``ac`` prints the
       divider balance at its DC point, and the pseudo-resistor chains were
       changed so that Newton converges at ss_cold. The one method that
       converged through the transient fallback gave a wrong point, which
       the balance row catches (design notes, Class-AB conveyor).
     - Own row ``divider_dc`` at every corner, and the crossings table.
   * - U10
     - The benches release reset at 28 us while the logic holds longer.
     - minor
     - The logic's counts come from the drawn filter's settling.
     - ``tone`` with the logic through d_cosim, not built yet.
   * - U11
     - The rppd lines' real part costs 5% of Q.
     - minor
     - rhigh lines, about 1 uS at 8 MHz.
     - ``ac`` q_hi and q_lo.

Review of the class-AB conveyor
-------------------------------

The class-AB conveyor was reviewed on its schematic before it was drawn, from
the project's benches and probe decks at the corners (V1 to V11). Figures
after a fix are from ``signoff sim`` on the schematic with the fix, or from a
probe deck of the ``ac`` deck's operating point, which says so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - ``noise`` at tt reads 30.35 pA/rtHz. The pair and its 6/0.25 um PMOS
       loads (flicker corner 5 MHz) reach X multiplied by the divider's noise
       gain of about 2.7.
     - blocking
     - Not fixed. A smaller noise gain needs a larger Cx, which the X budget
       and the 10 f0 row forbid, or more first-stage current than the power
       limit leaves.
     - ``noise``, listed in ``signoff/pending`` with its breakdown.
   * - V2
     - The follower's gain margin is 2.5 to 3.4 dB near 700 MHz, with
       8.9 dB of closed-loop peaking at tt, and 20 fF more on e4 takes it to
       1.1 dB.
     - blocking for layout
     - With the bias changes of V3 the schematic's gain margin reads 3.3 dB
       at tt and 6.2 dB at ff_hot (``follower``). Twice the width in m3c and
       m4c gave 1 dB more with 20 fF on e4 but cost 7 degrees of phase margin
       at ff_hot, so it was not taken. The drawn cell read 49.6 degrees at
       ff_cold with 100 fF, and the compensation is now 120 fF: 65.6 degrees
       at tt, 61.5 at ff_cold and 59.6 at ff_hot, extracted.
     - ``follower`` (own row ``follower_pm`` and the conveyor's locked ``pm``)
       and ``pm_out``, on the extracted conveyor.
   * - V3
     - The NMOS driver and its copy sat 71 mV below saturation at ss_cold, and
       the mirror's output cascode m4c is in triode at ff_hot.
     - major
     - The NMOS cascode gate's resistor went from 43 to 56 kOhm. A probe deck
       of the ``ac`` operating point puts mnx 8 mV below saturation at
       ss_cold and 21 mV above at tt. m4c stays 42 mV short at ff_hot, where
       m4 and m4c need 0.447 V of the 0.466 V below g.
     - ``iccii_ac`` (rx, rz, lag) at every corner. The lag's spread to
       ss_cold fell from 0.0100 to 0.0091 rad.
   * - V4
     - The lag is 0.030 rad at 8 MHz but only 0.002 rad at 2 MHz, so the lead
       resistors over-cancel in the low range: q_lo 4.35 at tt.
     - major
     - Not changed. q_lo stays within 4.10 to 4.60 at the five corners and
       gain_lo within -0.86 to -0.14 dB.
     - ``gain_lo`` and its mismatch row, own row ``lag_lo``.
   * - V5
     - The follower bench reached its operating point by the transient
       fallback at four corners, with vmid 66 mV low at ss_cold.
     - major
     - R3 in the follower bench returns to the stiff mid-rail node. Newton
       now converges at all five corners, and ss_cold's crossing reads
       203 MHz, not 93 MHz.
     - ``follower`` at every corner; ``crossings/results.md`` records how
       each bench reached its DC point.
   * - V6
     - At power-up the NMOS driver's gate is kicked 0.77 V below its bias and
       recovers with a 5 us time constant, so the driver is still settling
       when the hold ends at ss_cold.
     - major
     - A 0.3/0.13 um switch holds nd at nb during reset.
     - ``startup`` at ss_cold reads +0.85 dB against +0.60 dB from ``ac``
       (+1.45 against +1.00 dB before).
   * - V7
     - The pseudo-resistors' replica was 2 um long against 4 um devices.
     - major
     - The replica is 16/4 um. The divider's noise group did not fall
       (3.5 pA/rtHz a conveyor at tt).
     - ``noise``, divider groups; own rows ``divider_hold`` and
       ``divider_dc``.
   * - V8
     - The output conveyor's X leaves about 60 fF for layout before the
       10 f0 row fails.
     - major
     - The layout keeps x short.
     - Own row ``stop_hi`` on the extracted cells.
   * - V9
     - 1 fF of coupling onto the 45 fF divider moves the conveyor's gain by
       2.2%.
     - major for layout
     - The four divider units are one common-centroid group.
     - Own row ``iccii_x_gain`` on the extracted conveyor.
   * - V10
     - The driver idled 9% (tt) to 16% (ss_cold) above 8 times Ibp, because
       m6 is one 0.54 um finger and mnx had 1.08 um fingers.
     - minor
     - mnx and mnc are eight 0.54 um fingers. The probe deck reads 41.05 uA
       at tt against 8 x 5.08 uA.
     - ``power``.
   * - V11
     - The offset at X was estimated at about 6 mV sigma, not simulated.
     - minor
     - The mismatch rows run 20 samples at tt.
     - ``f0_ratio_mismatch``, ``q_hi_mismatch``, ``gain_hi_mismatch``,
       ``gain_lo_mismatch`` and ``hd3_mismatch``.

Review of the lead on C1 alone
------------------------------

Moving the whole phase lead onto C1 (doubled lead resistors on C1, none on
C2) was reviewed before it was taken into the design, from ``signoff sim
signoff/dogif.toml BENCH --corner C --samples 0`` runs on the changed core
with the three drawn cells extracted (W1 to W3).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The first version replaced the C2 lead resistors by ideal 1 mOhm
       resistors. ``ac`` and ``hd3`` at ss_cold then found no DC point by
       gmin stepping, source stepping or the transient operating point, so
       every ``ac`` row at ss_cold would read "not measured".
     - serious
     - The C2 plates go straight to their switches. ``ac`` at ss_cold then
       converges (q_hi 4.91, stop_hi_err 4.71 dB) and ``hd3`` reads
       -57.76 dBc.
     - Every ``ac`` and ``hd3`` row at ss_cold.
   * - W2
     - The core's comment, the README and the design notes still gave a
       180 Ohm lead on every unit with its zero on n2, and the pending list
       still held ``stop_hi``.
     - minor
     - Text and pending list brought up to date with this change.
     - This review.
   * - W3
     - The output conveyor's margin at ff_hot fell from 56.85 to 56.37
       degrees, 1.37 degrees above the limit.
     - watch
     - None needed. The margin is printed at every corner.
     - ``pm_out``.
   * - W4
     - The schematic conveyor had no wire loads, so the C1 lead
       over-compensated it. gain_hi read -2.13 dB at ss, 1.32 V, 85 C.
     - moderate
     - The drawn cell's wiring, lumped per net, is simulated with the
       schematic.
     - ``signoff/dogif_schematic.toml``, gains at 13 corners.

The cases that showed no fault: Q and gain depend on the loop's total lead,
not on its split (hand calculation: a lead resistor adds about Rl/R1^2 of
conductance at its node, and n1's reaches n2 as G1 R1/R2), while C1's
effective capacitance falls by 1.9%, which raises the range ratio by about
0.4% (3.955 to 3.984 at tt). n1 swings 1% more at f0, and ``hd3`` at ss_hot
reads -56.95 dBc against -56.91. One 360 Ohm lead gives the same
input-referred noise as two of 180 Ohm, and ``noise`` at tt reads
33.75 pA/rtHz. ``startup`` at ss_cold reads +0.66 dB. The off units' 26 fF
behind 360 Ohm has its corner above 10 GHz. The ss_bcs_cold crossing reads
q_hi 6.97 and +3.49 dB, as before the change.

Minor findings
--------------

The block currents summed above the old total, so the supply budget is now
1.18 mA with the crossed Z copies. The Z output resistance costs Q R1/rz of Q
per node, which sets its budget at 2 MOhm. The 10 kOhm vref source would add
7.3 pA/rtHz unfiltered, so ``midbuf`` filters its input. Each 0.1 pF fixed on
n1 or n2 costs 0.9% of the range ratio, so the budget is 0.3 pF per node
beyond the mixer. The range switch's on-resistance rises about 1.6 times from
ss_cold to ss_hot, and that spread is budgeted as lead at every corner.
