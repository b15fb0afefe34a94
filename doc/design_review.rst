Design review
=============

The plan of idac8 was reviewed before design by reviewers who had only the
requirements and the plan. Each finding below is a failing case that the plan
now fixes. A second reading of the plan added the cases S1 to S4. The last
column names the test or run that covers the case and says whether it is still
open.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - The monitoring loop has a dead state. With en low no unit conducts, the
       tap falls to 0 V with the output, the reference sink pulls dr to 0 V,
       the OTA's NMOS pair is off and vg stays at vdd.
     - A start-up in the core pulls vg down while en is high and the tap is low,
       and lets go once the tap is up. It never touches dr.
     - startup bench (en rising with vg at vdd, en high with vg at 0 V, supply
       ramp) at every corner, at most 9.8 us. The planted fault
       ``no_vg_startup`` removes the start-up's pull-down and is caught by the
       startup row at ss_cold, where the loop never starts (the whole 21 us
       window). At tt, ss_hot and ff_cold the loop without it still escaped in
       9.8 to 11 us in runs on a copy, because a nominal run leaves the OTA's
       folding branches exactly balanced. The 100-sample start-up runs at
       ss_cold and ff_cold, which would show the mismatch cases, are still
       open.
   * - R2
     - high
     - With the switch gates crossing at 0.3 V both PMOS switches are nearly
       off at ss_cold, c rises by about 0.28 V, the units leave saturation and
       the tap kicks the OTA.
     - The driver makes before it breaks, so c dips during a transition.
       c stays at or below 0.68 V, and vg moves at most 98 uV 10 ns after a
       full-scale step.
     - top bench at every corner: the peak of c is at most 0.576 V (ss_cold)
       and the vg excursion 10 ns after a full-scale step at most 35 uV
       (ff_cold); settling row at every corner (at most 8.2 ns). A development
       run outside CI of one driver, one switch and 16 units at ss_cold and
       ff_cold gave a peak of c of 0.587 V and 0.493 V.
   * - R3
     - high
     - The model's rows carry no mismatch, so a unit sigma taken inside the
       model would be zero and the yield rows would read 100 %.
     - The model draws its own 40 mismatch runs, prints the sigma it used and
       fails on equal currents or a sigma outside 0.2 to 5 %.
     - Open: the model is not built yet.
   * - R4
     - medium
     - On a drawn core, vg and the V-to-I loop would be internal nets that no
       bench could break.
     - idac8_core has separate ports vgo and vg, and idac8_bias has bvo and
       bvg. They are joined only in ``cells/idac8.spice``.
     - loop and bias benches at every corner, which break the loops at those
       ports (at least 80.1 and 69.2 degrees).
   * - R5
     - medium
     - A loop bench of core and bias alone has no DC path at the tap, so c
       rises and the phase margin is taken at a wrong operating point.
     - The loop bench holds bias, core, drivers, switches and both loads, runs
       at code 255 and code 127, and prints the tap, dr and vg first.
     - loop bench at every corner; it prints ``tap``, ``dr`` and ``vg`` at
       both codes.
   * - R6
     - medium
     - Untrimmed, the full scale at the wcs resistor corner is 579.5 uA, so the
       compliance sweep at ss_hot would run 9 % below the shipped current.
     - The compliance bench trims to 637.5 uA with the tester procedure first.
     - compliance bench at ss_hot (0.0087 %). The recorded run at ss_cold is
       still open.
   * - R7
     - medium
     - The test sine's quantisation already puts -59.2 dBc in bin 39, where
       INL, glitch and settling errors also land, so three mechanisms at
       -60 dBc in phase give 47.8 dB.
     - The SFDR budget is a vector sum per bin, -66.5 dBc for each of three
       mechanisms that can align.
     - sine bench at tt (57.9 dB). The per-mechanism terms belong to the
       model, which is not built yet.
   * - R8
     - low
     - The trim procedure rejected a part at I(32) = 530 uA that code 63 trims
       to 634 uA.
     - The code is clamped to 0 to 63 and the verification measurement decides.
     - ``tests/test_trim.py`` known answers at 530, 527, 805 and 810 uA.
   * - R9
     - low
     - The drift row did not say whether 2 % is a span or a deviation, and
       rppd alone gives a 2.08 % span.
     - The figure is the largest deviation from the 27 C value.
     - drift bench at tt, ss_cold and ff_cold (a stretch row, at most
       0.93 %).

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 30

   * - #
     - Failing case
     - Fix
     - Covered by
   * - S1
     - A start-up time measured against the final value of the same run reads
       about 0 us when the loop never starts, since the current then stays at
       its final value of 0 A. A loop stuck part way passes the same way.
     - The final value comes from a separate operating point of the same
       corner, seed and trim, guided to the running loop and checked to be
       running (tap above 0.3 V, dr within 20 mV of the tap). A current that
       never enters the band reads as the whole 21 us window.
     - startup bench and ``tests/test_measure.py`` (dead and stuck loops).
   * - S2
     - A settling band centred on the last value of a 20 ns period cannot see
       a 130 ns tail of vg, and the code-error row drawn through the same
       shifted endpoints hides it too.
     - The top bench holds codes 0 and 255 for 1 us each first. The settling
       band and the code-error line are centred on those static levels.
     - top bench and ``tests/test_measure.py``.
   * - S3
     - No bench measured how a trimmed part's full scale moves with supply.
       A V-to-I that loses regulation at 1.08 V would pass every row.
     - The drift bench keeps the 27 C, 1.2 V trim code and measures full scale
       at 1.08 and 1.32 V at -40, 27 and 85 C. The project row ``fs_supply``
       limits the change to 0.2 % (half an LSB of full scale).
     - drift bench, row ``fs_supply``. The case held: the trimmed full scale
       moves 0.27 to 0.36 % across the supply range, so the row is open in
       ``signoff/pending``. At tt, iref itself moves 0.44 % of the 0.52 %
       from 1.08 to 1.32 V, because the trim mirror's outputs are not
       cascoded.
   * - S4
     - The slow-corner benches run at trim 32 with wcs resistors, about 9 %
       below the shipped full scale, and the list of corner crossings lacks
       passives against transistors (ss with bcs, ff with wcs).
     - Run top, loop and startup at the trim code that gives 637.5 uA, and add
       the two crossings to the runs outside CI.
     - Still open and listed in ``signoff/pending``.
