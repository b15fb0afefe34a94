Design review
=============

The plan of idac8 was reviewed before design by reviewers who had only the
requirements and the plan. Each finding below is a failing case that the plan
now fixes. A second reading of the plan added the cases S1 to S4, and a review
of the plan for the corners, the drawn core, the model and the logic added R10
to R15. A review of the drawn core, the cost of CI and the plan for the next
drawn blocks added R16 to R29. The last column names the test or run that covers the case and says
whether it is still open.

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
       folding branches exactly balanced. The start-up from vg at vdd with
       100 mismatch samples at ss_cold and at ff_cold (schematic, before the
       core was drawn) started in at most 3.13 us in 195 samples. Five samples
       gave no figure because ngspice stopped at the bias block's enable
       inverter, so they stay open (``doc/crossings.rst``).
   * - R2
     - high
     - With the switch gates crossing at 0.3 V both PMOS switches are nearly
       off at ss_cold, c rises by about 0.28 V, the units leave saturation and
       the tap kicks the OTA.
     - The driver makes before it breaks, so c dips during a transition.
       c stays at or below 0.68 V, and vg moves at most 98 uV 10 ns after a
       full-scale step.
     - top bench at every corner on the extracted core: the peak of c is at
       most 0.581 V (ss_cold) and the vg excursion 10 ns after a full-scale
       step at most 11 uV (ss_cold); settling row at every corner (at most
       8.33 ns). A development
       run outside CI of one driver, one switch and 16 units at ss_cold and
       ff_cold gave a peak of c of 0.587 V and 0.493 V.
   * - R3
     - high
     - The model's rows carry no mismatch, so a unit sigma taken inside the
       model would be zero and the yield rows would read 100 %.
     - The model draws its own 40 mismatch runs, prints the sigma it used and
       fails on equal currents or a sigma outside 0.2 to 5 %.
     - ``tests/test_characterise.py`` (40 equal currents and a sigma outside
       0.2 to 5 % fail) and ``tests/test_model.py``. The model bench prints
       ``unit_sigma_pct`` at every corner (0.753 % at ss_cold, where the unit
       bench's unit_sigma is also 0.753 %). The planted fault
       ``unit_m1_slip`` (M1 at L = 0.5 um) is caught by linearity_yield at
       ss_cold (84.8 %).
   * - R4
     - medium
     - On a drawn core, vg and the V-to-I loop would be internal nets that no
       bench could break.
     - idac8_core has separate ports vgo and vg, and idac8_bias has bvo and
       bvg. They are joined only in ``cells/idac8.spice``.
     - loop and bias benches at every corner, which break the loops at those
       ports, the loop on the extracted core (at least 67.4 and 69.7
       degrees).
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
     - compliance bench at ss_hot (0.016 % on the extracted core). The
       recorded run at ss_cold gave
       0.0073 % (schematic, ``doc/crossings.rst``).
   * - R7
     - medium
     - The test sine's quantisation already puts -59.2 dBc in bin 39, where
       INL, glitch and settling errors also land, so three mechanisms at
       -60 dBc in phase give 47.8 dB.
     - The SFDR budget is a vector sum per bin, -66.5 dBc for each of three
       mechanisms that can align.
     - The model bench prints the complex term of quantization, output
       resistance, switched charge and loop walk in bins 39 and 63 at every
       corner (``doc/datasheet.md``). At tt the model's total in bin 39 is
       -56.5 dBc and its switched-charge term -61.9 dBc, above the budget,
       while the transistor sine at tt gives -59.2 dBc in bin 39 and an SFDR
       of 57.9 dB, so its circuit part is about -66.6 dBc. The model's excess
       stays open in ``signoff/pending`` (``sfdr_bin39_budget``).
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
       0.84 % on the extracted core).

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
       moved 0.27 to 0.36 % across the supply range in the first cut. Both
       sides of the trim mirror and the trim diode's sink are now cascoded, and
       the row is met (drift bench on the extracted core, at most 0.099 %).
   * - S4
     - The slow-corner benches run at trim 32 with wcs resistors, about 9 %
       below the shipped full scale, and the list of corner crossings lacks
       passives against transistors (ss with bcs, ff with wcs).
     - top, loop, startup and compliance run at the code that the tester
       procedure picks for the corner's process at 27 C and 1.2 V, found in
       their own run. The crossings hold both passive cases.
     - top, loop, startup and compliance benches (each prints ``trim_code``);
       ``tests/test_commands.py``; the crossing runs in ``doc/crossings.rst``.

Findings of the review of the corners, the drawn core, the model and the logic
-------------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R10
     - high
     - Once idac8_core has its layout, every bench simulates the netlist
       extracted from the layout script, so a fault patch on the schematic
       alone leaves the start-up in place.
     - ``tests/faults/no_vg_startup.patch`` removes the pull-down from
       ``cells/idac8_core.spice``, ``scripts/write_core.py`` and
       ``layout/idac8_core.tcl``, and its entry rebuilds the layout.
     - The ``no_vg_startup`` entry of ``signoff/idac8.toml``: in CI the
       startup row on the extracted core fails at ss_cold (21 us, the whole
       window), so the fault is caught.
   * - R11
     - high
     - The kit's flop models read delayed_RESET_B, which only a timing check
       drives, so a gate-level bench in Verilator never resets.
     - The gate-level half of the logic bench runs in Icarus, and the RTL
       half in Verilator, on the same stimulus.
     - logic_bench and logic_reset: 0 failures in 25,656 checks of each
       half, 0 unknown outputs. The en-toggle cases are in the bench.
   * - R12
     - medium
     - Dummies with their own midpoint are real devices that the schematic
       lacks, and a core schematic without its subcircuits cannot be read.
     - Every terminal of the 68 ring dummies, their midpoint too, is on vdd,
       and the core's schematic is given as the three files that define it.
     - lvs of ``signoff/idac8_core.toml``: match, 596 devices.
   * - R13
     - medium
     - Linear gradients and an isotropic bowl cancel in every Latin square, so
       a check without an xy term passes the anti-diagonal square.
     - The placement check holds eight linear directions, a bowl and a saddle,
       each 1 %. The script keeps the square with the smallest worst INL.
     - ``tclsh layout/placement.tcl``: square (5, 13) with symbol 15 gives
       0.0197 LSB. ``tests/test_placement.py`` sees the anti-diagonal square
       fail at 0.1251 LSB. ``doc/datasheet.md`` says that core_inl covers the
       drawn devices and their connections, not the gradient cancellation.
   * - R14
     - medium
     - The planned benches, trim searches and faults add up to about
       290 CPU-minutes, over 36 minutes on 8 cores.
     - The sine is listed first, the static bench holds each code 50 ns and
       saves only the outputs, and the core bench was measured before it was
       counted.
     - CI in a fresh clone, with the model, logic and flow benches and all
       four planted faults, took 199 CPU-minutes and 45.7 minutes on 8 cores,
       within the budget. In the whole run on 8b07db1 signoff started the
       sine only after 12.8 minutes, behind the top and static runs, so the
       sine set the end. The README gives each bench's time and the run's
       wall and CPU time, and CI prints its own. The 30 minute aim was not met
       then; the fresh-clone CI of 9baeecd took 29.4 minutes (R20).
   * - R15
     - medium
     - The OTA's inverting input sits on the tap, while the non-inverting
       input reaches it through rs, so a tap step walks vg (about 280 uV,
       0.14 LSB of code error at ff, 85 C and 1.08 V).
     - The inverting input reaches the tap through XR2, a copy of rs, with
       copies of dr's loads on its node (a unit with both gates on vdd and a
       half-width NMOS with drain and source on the node).
     - Top bench's carries, which print ``vg_walk_uv`` at every corner. At
       ff, 85 C and 1.08 V the walk fell from 269 to 164 uV (schematic), but
       the code error stayed at 0.14 LSB, because the c lines also kick vcas.
       With 10 pF on vcas as well, the extracted core gives 0.028 LSB at tt
       and 0.115 LSB at that crossing (``doc/failures.rst``). The crossing
       stays open in ``signoff/pending``.

Findings of the review of the drawn core and the cost of CI
-----------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R16
     - high
     - The whole array current entered the drawn core on a 0.3 um Metal4 line
       and one Via3 cut, over the kit's limits, with 30 to 45 mV of drop
       before the array.
     - vdd enters on an 8 um Metal5 bar with a 2 um Metal5 strap over every
       column and four-cut via arrays to every row rail. The busy periphery
       rails have Metal5 feeders.
     - The supply table that ``make layout`` prints (largest share of half the
       kit's limit 20 %, largest drop 2.5 mV). The core's rows on the mended
       layout: core_inl 0.0007 to 0.0016 LSB.
   * - R17
     - medium
     - The vsw regulator is a feedback loop whose stability no bench showed.
     - The regulator is broken between xy and its pass gate (ports xy and xg
       of idac8_bias) and the vsw bench injects there, idle and with the
       83 uA that recharges vsw after a full-scale step.
     - vsw_stability at the four corners, worst 51.5 deg (ff_cold, loaded).
       The regulator needed no change.
   * - R18
     - medium
     - A start-up that stays partly on passes a check of the tap against dr.
     - The startup bench prints kickb's distance from vdd, the pull-down's
       current and the change of the full scale with kickb held at vdd, at
       the reference and at the end of each case. A failed operating point
       fails the run.
     - The project rows startup_kickb, startup_pull and startup_release at
       every corner, with pytest cases of known answers in
       ``tests/test_analysis.py`` and ``tests/test_commands.py``.
   * - R19
     - low
     - A trim change shares charge with btrim, and a slow trim edge joined vdd
       to btrim through a bit's pull-up and transmission gate.
     - Each trim bit breaks before it makes. The trim-change transient gives
       the wait before the verifying measurement.
     - ``make trim-change`` (``doc/crossings.rst``): 1.30 to 1.51 us at tt and
       1.58 to 1.82 us at ss_hot for the steps 32 to 31, 15 and 47, so the
       datasheet states a 2 us wait.
   * - R20
     - high
     - CI cost 183 to 207 CPU-minutes, which 2 cores cannot finish within
       120 minutes.
     - The top bench takes its static levels from operating points, the
       static bench's holds are 35 ns with 100 ps driver edges, the long
       transients use KLU (the top bench with a 1 TOhm shunt on every node),
       and the start-up transients take steps of up to 100 ns. Every
       operating point of the analog part starts from a guide of nodesets
       for its corner (``benches/guide.txt``) in place of gmin stepping. The
       static bench runs at reltol 1e-3 and the switched-charge transients at
       steps of up to 0.2 ns, each measured against the old setting first.
     - CI's CPU time, printed by ``.ci/run``, and the README's bench table.
       The fresh-clone CI of 9baeecd, with nothing else running, took
       93.3 CPU-minutes and 29.4 minutes on 8 cores (from 183 to 207); the
       run of fde2a82, with the same benches, took 102.1 while mismatch runs
       shared the machine.
   * - R21
     - medium
     - fs_regulation was 0.0503 % at ff, 85 C and 1.08 V, with no margin.
     - Each cascode gate of the reference sink is driven by an NMOS amplifier
       that holds its sink at one VGS, which raises the sink's output
       resistance.
     - fs_regulation at ss_hot in CI. Outside CI (``doc/crossings.rst``) at
       most 0.0012 % at the four corners, the three crossings and the sf and
       fs skews at 85 C and 1.08 V.
   * - R22
     - low
     - The top bench's codes could not see a binary group wired out of order.
     - The top bench steps 0, 1, 3, 7, 15 and 16, so each binary group turns
       on alone and the 15 to 16 carry follows.
     - function rows at every corner.
   * - R23
     - low
     - Five start-up mismatch samples gave no figure on the schematic core.
     - The 100-sample runs are repeated on the drawn core with the release
       checks.
     - ``make startup-mismatch`` (``doc/crossings.rst``), all 200 samples on
       commit 0dc7cac: the 165 with a figure start in 4.36 to 6.13 us at
       ss_cold and 3.02 to 3.69 us at ff_cold with every release figure inside
       its limit. Still open: 35 samples give no figure, because the en-low
       operating point needs a transient operating point or fails (33 at
       ss_cold), or the held-off point finds the dead loop (ff_cold seed 9).
   * - R24
     - low
     - An integrator cannot tell the input levels, supply currents, current
       with en low, input timing or how the full scale follows vref.
     - The datasheet gives them, each from a named run.
     - The datasheet's table for the integrator, generated from the sign-off
       reports: input levels (inputs bench), vdd and vddd current running
       (top) and with en low (start-up bench and standby deck), setup and
       hold at the d pins (flow), full scale against vref (drift), the trim
       wait (trim-change run) and the drawn blocks' sizes. The en-low vdd
       current is not settled at the end of its stretch (``doc/failures.rst``).
   * - R25
     - high
     - A DC sweep in place of the static bench would not see capacitive
       coupling such as the 35 fF between c18 and dr that the static bench
       caught.
     - The static bench stays a transient through the real drivers. Its holds
       were shortened only to the settling measured at ff_cold.
     - inl at every corner. At ff_cold every code settles within 0.009 LSB of
       its 50 ns level 30 ns after its edge, so the holds are 35 ns and the
       level is the mean of the last 10 ns.
   * - R26
     - medium
     - The 100 CPU-minute budget did not add up with a 27-minute sine.
     - The sine is the one run over 15 minutes. Each drawn block's devices are
       estimated before it is drawn and kept under a ceiling.
     - CI's printed CPU time.
   * - R27
     - medium
     - Operating points of the whole circuit can land on a metastable state
       of the register and read a wrong code.
     - The top bench's static levels come from operating points of
       idac8_analog with its driver inputs tied to codes 0 and 255, each
       checked as a running loop. The transient starts with six periods of
       code 0 and fails when that level misses the operating point's by
       0.5 LSB.
     - top bench at every corner (``start_error_lsb``), with pytest cases in
       ``tests/test_analysis.py``.
   * - R28
     - medium
     - A release check on dr against ri measures the OTA's offset.
     - Release is judged by kickb, the pull-down's current and the full scale
       with the pull-down held off.
     - as R18, and in the start-up mismatch runs.
   * - R29
     - medium
     - A supply table worked by hand would not stop a later edit back to a
       narrow feed.
     - Each layout script computes its supply table from what it draws and
       exits non-zero over the limits, so ``make layout`` fails.
     - ``make layout`` in CI, ``tests/test_layout_supply.py``.
   * - R30
     - medium
     - Binary slices whose drivers scale with the weight switch 41 to 125 ps
       away from the segments, because the register's stage drives a
       segment's input harder and each driver node has a part that does not
       scale.
     - Every slice has the segment's driver, and a binary slice's gates carry
       a dummy switch pair on its own c that makes up the 16 units.
     - steering bench (``steering_edge_skew``, at most 10 ps): 4.2 to 10.8 ps
       on the schematic column, still open at ss_cold (``signoff/pending``).
   * - R31
     - medium
     - Four claims held under fewer conditions than stated: en's VIH, the
       en-low vdd current, fs_drift under mismatch, and code error and SFDR on
       one output.
     - The datasheet and README narrow each claim.
     - documents only, no run.
