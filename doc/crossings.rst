Corner crossings and mismatch runs
==================================

The four corners of the sign-off pair slow transistors with high-ohmic
passives (wcs) and fast transistors with low-ohmic ones (bcs), and put the
fast corner at the high supply and the cold end. The specification's ranges
allow other combinations, so the block benches are also run at three crossing
corners, and the start-up and static benches with mismatch. None of these runs
is part of CI. Each one is a make target that writes its results under
``build/crossings/``, and this page records them, failures too.

The figures of the first sections come from the schematic netlists of the
design before the core was drawn and before vcas got its capacitor, simulated
in ngspice with the kit's corner models. The last section repeats the failing
crossing on the design as it now stands, with the extracted core. Mismatch
samples use the kit's mismatch models with fixed seeds 1 to N, so a rerun
draws the same parts.

Crossing corners
----------------

The crossing corners are defined in ``crossings/idac8_crossings.toml``, which
includes ``signoff/idac8.toml`` and adds corners and the two mismatch benches.
CI runs only the configurations in ``signoff/``, so it never sees this file.

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 8 8 50

   * - Corner
     - MOS
     - Passives
     - Supply
     - Temp.
     - Reason for the supply and temperature
   * - ``ff_hot_low``
     - ff
     - bcs
     - 1.08 V
     - 85 C
     - Fast and hot gives the lowest threshold, so the switch common nodes sit
       lowest and the switches have the least room above the 0.32 V output.
       The low supply takes the rest of the headroom.
   * - ``ss_bcs_cold``
     - ss
     - bcs
     - 1.08 V
     - -40 C
     - bcs passives give the largest untrimmed full scale (about 710 uA at
       trim 32), which must flow through the slowest transistors at their
       highest threshold and the lowest supply.
   * - ``ff_wcs_cold``
     - ff
     - wcs
     - 1.32 V
     - -40 C
     - Fast and cold gives the highest transconductance, so both loops cross
       over highest, while wcs puts the poles of rs and of the wire loads at
       their lowest frequency. The trim sits near its top (code 45) to make up
       for the high-ohmic R0.

Running the cases
-----------------

Each target starts at most three ngspice runs at once, one thread each.
Run one target at a time. ``SIM_JOBS`` sets the number of parallel runs of the
two mismatch targets (default 3).

.. list-table::
   :header-rows: 1
   :widths: 26 44 30

   * - Target
     - What it runs
     - Results
   * - ``make crossings``
     - loop, bias, startup and compliance benches at the three crossing
       corners, one run at a time
     - ``build/crossings/CORNER/`` and ``CORNER.log``
   * - ``make compliance-ss-cold``
     - the compliance command of ``signoff/idac8.toml`` at ss_cold
     - ``build/crossings/compliance_ss_cold/``
   * - ``make startup-mismatch``
     - ``benches/startup_mismatch.sp``, 100 seeds at ss_cold and then at
       ff_cold
     - ``build/crossings/startup_mismatch_CORNER/``
   * - ``make static-mismatch``
     - ``benches/static.sp``, 10 seeds at ss_cold
     - ``build/crossings/static_mismatch/``

Each target ends with the rows of ``signoff sim`` (met, missed or not
measured) and exits non-zero if any row is missed or any run fails. The
figures of every run are in its ``post.log`` or ``command.log`` below
``spec/``.

Block benches at the crossings
------------------------------

``make crossings`` ran ``signoff sim crossings/idac8_crossings.toml loop bias
startup compliance --corner CORNER -j 1`` for each crossing corner. The limits
are those of the sign-off rows that the benches feed. The fs_regulation row of
the sign-off is held at ss_hot only, and the crossings show the same figure
against the same 0.05 % limit.

.. list-table::
   :header-rows: 1
   :widths: 34 14 18 17 17

   * - Figure (row)
     - Limit
     - ``ff_hot_low``
     - ``ss_bcs_cold``
     - ``ff_wcs_cold``
   * - loop phase margin (loop_stability)
     - at least 45 deg
     - 81.2 deg
     - 80.6 deg
     - 79.9 deg
   * - loop crossover, code 255
     -
     - 0.93 MHz
     - 1.49 MHz
     - 1.60 MHz
   * - V-to-I phase margin (bias_stability)
     - at least 45 deg
     - 77.2 deg
     - 70.9 deg
     - 68.7 deg
   * - start-up, worst of three cases (startup)
     - at most 20 us
     - not measured
     - 7.2 us
     - 10.6 us
   * - full-scale change over 0 to 0.32 V (fs_regulation)
     - at most 0.05 %
     - **0.123 %, missed**
     - 0.0067 %
     - 0.0082 %
   * - trim code picked by the tester procedure
     -
     - 16
     - 15
     - 45
   * - tap and dr at code 255
     -
     - 0.439 and 0.440 V
     - 0.584 and 0.585 V
     - 0.470 and 0.470 V

The start-up cases at ``ss_bcs_cold`` took 7.2 us with en high and vg at 0 V,
2.7 us with en rising at 2 us after vg was held at vdd, and 0.45 us after the
supply ramp. At ``ff_wcs_cold`` they took 10.6, 2.2 and 0.13 us.

Two cases at ``ff_hot_low`` fail:

* The full scale moves by 0.123 % (638.00 to 638.79 uA at trim code 16) as
  ioutp is forced from 0 to 0.32 V. The limit is 0.05 %. The current rises
  with the output, and about nine tenths of the change comes above 0.2 V.
  The same command gives 0.0087 % at ss_hot in the sign-off run and 0.0073 %
  at ss_cold (below).
* The startup bench gives no figure. Its reference operating point does not
  converge (gmin and source stepping fail, then "timestep too small" on the
  bias block's enable inverter, ``xdut.xbias.enb``), so the bench cannot tell
  a running loop from a dead one and the startup row stays unmeasured there.
  The three transients of the same run did complete, and each ended at
  709.43 uA, which is the code-32 full scale that the compliance command's
  trim search found at the same corner. Read against that end value, en high
  with vg at 0 V settles in 16.5 us, en rising at 2 us in 2.7 us and the
  supply ramp in 0.34 us. These readings are not the bench's figure.

Compliance at ss_cold
---------------------

``make compliance-ss-cold`` ran ``signoff sim signoff/idac8.toml compliance
--corner ss_cold -j 1``. The tester procedure read 585.40 uA at trim code 32
and picked code 46 (637.05 uA, -0.070 %). The full scale then moved by
0.0073 % as ioutp was forced from 0 to 0.32 V (637.0 uA at 0 V), against a
limit of 0.05 %. This is the recorded ss_cold run of the design review's
finding R6.

Compliance margin at every corner
---------------------------------

fs_regulation holds the trimmed full scale within 0.05 % as ioutp is forced
from 0 to 0.32 V. The design keeps half of that, 0.025 %, at the four
sign-off corners, the three crossings and two skew corners. The skew corners
are in ``crossings/idac8_crossings.toml`` with typical passives:
``sf_hot_low`` pairs slow NMOS with fast PMOS at 85 C and 1.08 V, where the
PMOS-set tap sits low while the sink's NMOS need the most headroom, and
``fs_hot_low`` is the opposite skew at the same temperature and supply.

Each figure below comes from ``signoff sim signoff/idac8.toml compliance
--corner CORNER -j 1`` at a sign-off corner or ``signoff sim
crossings/idac8_crossings.toml compliance --corner CORNER -j 1`` at the
others, with ``--out build/r21/TAG_CORNER``. idac8_core is simulated from its
extracted layout (``make layout`` of the same design), and the bias, drivers
and switches from their schematics. The tester procedure picks the trim code
in each run.

.. list-table::
   :header-rows: 1
   :widths: 22 16 22 16 24

   * - Corner
     - Trim code, before
     - fs_regulation, before
     - Trim code, after
     - fs_regulation, after
   * - ``tt``
     - 31
     - 0.0107 %
     - 31
     - 0.00058 %
   * - ``ss_cold``
     - 47
     - 0.0152 %
     - 47
     - 0.00006 %
   * - ``ss_hot``
     - 47
     - 0.0162 %
     - 47
     - 0.00002 %
   * - ``ff_cold``
     - 15
     - 0.0088 %
     - 15
     - 0.0010 %
   * - ``ff_hot_low``
     - 15
     - **0.0503 %, missed**
     - 15
     - 0.0012 %
   * - ``ss_bcs_cold``
     - 16
     - 0.0092 %
     - 16
     - 0.00005 %
   * - ``ff_wcs_cold``
     - 46
     - 0.0109 %
     - 46
     - 0.0011 %
   * - ``sf_hot_low``
     - 31
     - 0.0237 %
     - 32
     - 0.00005 %
   * - ``fs_hot_low``
     - 31
     - 0.0124 %
     - 31
     - 0.00058 %

"Before" is the plain cascoded sink with its cascode gates on the vcn diode
(XM7 at 0.7u/8u), on the core with the Metal5 supply. Two scratch decks, not
kept in the project, found the cause. The same compliance sweep on the
schematic core with the cascode of dr (XM11) replaced by an ideal current
source gave 0.0012 % at ``ff_hot_low`` instead of 0.050 %, so nearly all of
the change came from the sink's output conductance. The sink alone, with dr
swept from 0.3 to 0.65 V and ideal bias currents, moved about 1 %/V at tt
(about 40 MOhm). Its 4u/12u lower device moves 18 to 20 %/V in this kit's
model even at 0.3 V of drain voltage, and the 8u/2u cascode shields it by a
factor of about 31 only, less where dr falls close to the cascode's own
saturation voltage.

"After" is the first attempt, which met the aim at every corner. Each
cascode gate is driven by an NMOS amplifier (2u/4u on a 1u/2u PMOS load from
pcore, about 0.6 uA) that holds its lower device's drain at one VGS, so the
sink's output resistance is multiplied by the amplifier's gain. The reference
branch gets the same amplifier, so sa and sb stay equal. The vcn diode is
gone. On the schematic core, sa and sb agree within 1 mV and sit at 0.22 to
0.34 V over the nine corners, and the cascode of dr keeps at least 0.17 V at
``ff_hot_low``, where dr is lowest (0.395 V at 0 V out). The sink alone now
moves 0.02 %/V at tt and 0.15 to 0.18 %/V at ``ff_hot_low``. The same change
took core_inl of the extracted core from 0.008 to 0.011 LSB down to 0.0007
to 0.0016 LSB (``signoff run signoff/idac8_core.toml``), because dr also
follows the code. With the new sink, ``signoff sim signoff/idac8.toml loop``
gave 66.4 deg of phase margin at ss_cold and 69.1 deg at ff_cold (67.6 deg at
ss_cold before), and ``signoff sim signoff/idac8.toml startup`` settled in
8.2 us at ss_cold and 8.8 us at ff_cold. ``signoff sim signoff/idac8.toml
drift`` gave the figures below. The other corners of the loop and start-up
benches, and the top, static and sine benches, were not run on the new sink.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure (row, limit)
     - ``tt``
     - ``ss_cold``
     - ``ff_cold``
   * - fs_drift (at most 2 %)
     - 0.74 %
     - 0.80 % (0.84 % before)
     - 0.74 %
   * - fs_supply (at most 0.2 %)
     - 0.093 %
     - 0.130 % (0.096 % before)
     - 0.077 %

fs_supply rose at ss_cold, and it is still within its row. An operating point
of the schematic core at ss_cold, code 255 and trim 47 shows why: iref from
the bias rises 0.19 % from 1.08 to 1.32 V with either sink, and the old sink's
ratio fell 0.065 % over the same range, because vcn came from pcore and moved
with the supply. The regulated sink holds its ratio within 0.001 %, so the
bias's own supply dependence now reaches the full scale whole.

Start-up with mismatch
----------------------

Only one start-up case can stick: en rising after vg has been held at vdd,
with the tap at 0 V and the OTA's input pair off. ``benches/startup_mismatch.sp``
runs that case alone, as in the startup bench: a reference operating point
with the loop running, the same point with kickb held at vdd, then en low for
2 us and rising over 100 ns, with trim code 32 and code 255, to 23 us. Its
post-processing (``python3 -m idac8 post startup_mismatch``) measures the time
from the en edge until the output current last leaves 0.5 LSB of the
reference. A sample that never starts reads 21 us, the whole window, and
misses the 20 us limit. It also prints the release figures of the startup
bench, at the reference and at the end of the case, which the rows
startup_mismatch_kickb, startup_mismatch_pull and startup_mismatch_release
hold to the limits of the sign-off rows. A sample whose ngspice log
(``run.log``) shows a failed operating point fails.

On the schematic core
~~~~~~~~~~~~~~~~~~~~~

These runs were made before the release figures and the DC values of the
enable source were added to the deck. One sample took about a minute.

``make startup-mismatch`` ran ``signoff sim crossings/idac8_crossings.toml
startup_mismatch --corner CORNER -j 3`` for ss_cold and then ff_cold, seeds 1
to 100 at each.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 28

   * - Corner
     - Samples run
     - Started
     - Slowest
     - Median
     - No figure
   * - ss_cold
     - 100
     - 97
     - 3.13 us (seed 16)
     - 2.69 us
     - seeds 50, 72 and 81
   * - ff_cold
     - 100
     - 98
     - 2.10 us (seed 33)
     - 1.96 us
     - seeds 6 and 60

Every sample that gave a figure started within 2.42 to 3.13 us of the en edge
at ss_cold and within 1.89 to 2.10 us at ff_cold, far inside the 20 us limit.
Their reference full scale at trim code 32 lies between 548.0 and 623.2 uA at
ss_cold and between 674.9 and 762.9 uA at ff_cold.

Five samples give no figure, so the start-up row of this bench is not
measured at either corner and counts as failed. In every one of them ngspice
stops with "timestep too small" at the bias block's enable inverter
(``xdut.xbias.enb``), the node at which the startup bench stops at
``ff_hot_low``.

* At ss_cold the reference operating point converged in all three samples.
  With seeds 50 and 72 the initial operating point of the transient (en low,
  vg forced to 0 V) does not converge, and with seed 81 the transient stops at
  2.79 us, while en is rising.
* At ff_cold, seeds 6 and 60, the reference operating point with en high does
  not converge, while the transient runs to its end.

Whether these five parts start is not known from these runs.

On the drawn core
~~~~~~~~~~~~~~~~~

With the extracted core one sample took 1.5 to 2.2 minutes, depending on the
load of the machine, so the 200 samples of ``make startup-mismatch`` would
have taken about 150 minutes at two jobs. They were not run in full. The
following ran instead, 49 samples in all, with the deck of this page (release
figures, DC value on the enable source):

* ss_cold seeds 1 to 24 and ff_cold seeds 1 to 20, by ``signoff sim
  crossings/idac8_crossings.toml startup_mismatch --corner CORNER --samples N
  -j 1 --out build/startup_mismatch_CORNER``, one corner beside the other.
* ss_cold seeds 50, 72 and 81 and ff_cold seeds 6 and 60, the five that gave
  no figure on the schematic core. Each was rerun from a sample deck of the
  same netlist with only its ``.option seed`` changed, and then put through
  ``python3 -m idac8 post startup_mismatch``. The ff_cold decks were made from
  the ss_cold deck by swapping its corner lines (ff and bcs mismatch
  libraries, 1.32 V, -40 C).

.. list-table::
   :header-rows: 1
   :widths: 14 16 18 14 14 24

   * - Corner
     - Samples with a figure
     - Settling after the en edge
     - Median
     - Largest pull-down current
     - No figure
   * - ss_cold
     - 27 (seeds 1 to 24, 50, 72, 81)
     - 4.65 (seed 13) to 5.98 us (seed 12)
     - 5.22 us
     - 0.0059 nA (seed 5)
     - none
   * - ff_cold
     - 21 (seeds 1 to 18, 20, 6, 60)
     - 3.16 (seed 13) to 3.64 us (seed 12)
     - 3.37 us
     - 0.22 nA (seed 17)
     - seed 19

The five seeds that stopped on the schematic core now start: ss_cold seeds 50,
72 and 81 in 5.13, 5.03 and 5.14 us, and ff_cold seeds 6 and 60 in 3.52 and
3.43 us. Over all samples with a figure, kickb stays within 0.1 uV of vdd, and
holding the pull-down off moves the full scale by at most 0.0000091 % at
ss_cold and 0.0001 % at ff_cold (seed 20). The largest current, 0.22 nA at
ff_cold seed 17, is read at the end of the en-edge case, while at its
reference it is 0.0004 nA and kickb sits where it does there. It is likely the
same mesh charging current that the startup bench showed at ff_hot_low, but
that has not been checked. Every figure is inside its limit.

At ff_cold, seed 19 gives no figure. Its reference operating point converged
(by source stepping), but the second operating point, with kickb held at vdd,
did not: gmin and source stepping failed and ngspice took a transient
operating point, so the run fails. Read against the reference, its en-edge
case settles in 3.43 us, which is not the bench's figure. The startup rows of
this crossing configuration therefore stay unmeasured at ff_cold.

On the drawn core, 100 seeds at each corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

All 200 samples were then run on commit 0dc7cac, by ``make
startup-mismatch-ss_cold SIM_JOBS=4`` and ``make startup-mismatch-ff_cold
SIM_JOBS=4`` side by side (seeds 1 to 100 at each corner), with the deck of
that commit: its en-low case starts from its own operating point with en low
instead of from vg forced to 0 V by an ``.ic``. A first run with the ``.ic``
was stopped part way, when 13 of its finished samples had failed on that
operating point (ss_cold seeds 1, 10, 13, 18, 20, 24, 29, 32, 33 and 38;
ff_cold seeds 7, 9 and 40); the change did not mend that (``doc/failures.rst``,
"En-low operating point lost in start-up mismatch samples"). The figures
below were gathered from each sample's ``post.log``; for the samples without
a figure, the en-edge settling was read from their outputs against their own
reference operating point, which is not the bench's figure.

.. list-table::
   :header-rows: 1
   :widths: 12 14 20 10 16 28

   * - Corner
     - Samples with a figure
     - Settling after the en edge
     - Median
     - Largest pull-down current
     - No figure
   * - ss_cold
     - 67 of 100
     - 4.36 (seed 96) to 6.13 us (seed 99)
     - 5.08 us
     - 0.0073 nA (seed 44)
     - 23 seeds whose en-low operating point needed a transient operating
       point (12, 13, 16, 24, 26, 27, 28, 31, 38, 50, 53, 56, 62, 63, 70, 71,
       73, 79, 81, 85, 87, 88, 95; read against the reference they settle in
       4.59 to 5.62 us), and 10 seeds where that failed too and ngspice
       stopped before the transient (1, 20, 33, 34, 60, 64, 67, 72, 76, 97)
   * - ff_cold
     - 98 of 100
     - 3.02 (seed 96) to 3.69 us (seed 99)
     - 3.32 us
     - 0.218 nA (seed 47)
     - seed 9, whose operating point with kickb held at vdd converged to the
       dead loop (0.1 uA), so it gives no release figure; seed 55, whose en-low
       operating point needed a transient operating point (3.28 us read
       against the reference)

Every sample with a figure starts well inside the 20 us limit, and its
release figures are inside theirs: kickb within 3.2 nV of vdd at ss_cold and
0.14 uV at ff_cold, and holding the pull-down off moves the full scale by at
most 0.0000099 % at ss_cold and 0.0000235 % at ff_cold. The reference full
scale at trim code 32 lies between 554 and 624 uA at ss_cold and between 682
and 765 uA at ff_cold. The 35 samples without a figure leave the start-up rows
of the crossing configuration unmeasured at both corners; at ss_cold a third
of the samples fail on the en-low operating point; in the stopped run with
the ``.ic``, 10 of the 61 ss_cold samples started had failed on it when the
run was stopped, so the change has not made that operating point more
robust and may have made it less so.

Static linearity with mismatch
------------------------------

The static bench of the sign-off was run with 10 mismatch seeds at ss_cold
and trim code 32 by ``signoff sim crossings/idac8_crossings.toml
static_mismatch -j 2 --out build/crossings/static_mismatch``, the command of
``make static-mismatch SIM_JOBS=2``. A sample took about 10 minutes. INL and DNL use the endpoint
line of each output and are the worse of ioutp and ioutn. The row
static_mismatch in the crossing configuration is a stretch row against the
0.5 LSB that the specification sets for the mismatch yield. These samples are
kept for a later comparison with the error model's own draws.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20

   * - Seed
     - INL (LSB)
     - DNL (LSB)
     - Full scale (uA)
   * - 1
     - 0.084
     - 0.075
     - 589.7
   * - 2
     - 0.121
     - 0.082
     - 595.1
   * - 3
     - 0.133
     - 0.100
     - 583.9
   * - 4
     - 0.112
     - 0.088
     - 585.2
   * - 5
     - 0.114
     - 0.141
     - 578.1
   * - 6
     - 0.133
     - 0.073
     - 583.9
   * - 7
     - 0.118
     - 0.057
     - 598.7
   * - 8
     - 0.174
     - 0.151
     - 576.3
   * - 9
     - 0.117
     - 0.060
     - 605.4
   * - 10
     - 0.249
     - 0.107
     - 567.8

Over the 10 seeds the INL lies between 0.084 and 0.249 LSB (mean
0.136) and the DNL between 0.057 and 0.151 LSB (mean 0.093). Every sample
is within 0.5 LSB. The full scale is untrimmed (code 32) and follows the wcs
R0, so it lies 5 to 11 % below 637.5 uA.

Drawn core with mismatch
------------------------

``make core-mismatch`` runs the core bench (the drawn core from its extracted
layout, the schematic switches and bias at trim 32, one DC sweep over the 256
codes) with 40 mismatch seeds at ss_cold. It was run on commit c5dbab3, before
the reference sink's cascodes got their amplifiers.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Worst over both outputs, 40 samples
     - INL
     - DNL
   * - mean and standard deviation
     - 0.118 and 0.033 LSB
     - 0.088 and 0.025 LSB
   * - range
     - 0.066 to 0.188 LSB
     - 0.043 to 0.148 LSB

Every sample stays within 0.5 LSB. The segment currents of the samples, each
divided by its own sample's mean unit current, give a unit sigma of 0.793 %,
which ``doc/model.rst`` compares with the error model.

The fast, hot, low-supply crossing on the current design
---------------------------------------------------------

After the runs above, the core was drawn, vcas got 10 pF of capacitance to
vdd, and the reference sink's cascode bias was lowered. The failing crossing
``ff_hot_low`` was run again with ``signoff sim crossings/idac8_crossings.toml
BENCH --corner ff_hot_low``, so idac8_core comes from its extracted layout and
the other blocks from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure (row)
     - Limit
     - ``ff_hot_low``
   * - loop phase margin (loop_stability)
     - at least 45 deg
     - 74.8 deg
   * - V-to-I phase margin (bias_stability)
     - at least 45 deg
     - 77.1 deg
   * - full-scale change over 0 to 0.32 V (fs_regulation)
     - at most 0.05 %
     - **0.0503 %, missed** (trim code 15)
   * - start-up, worst of three cases (startup)
     - at most 20 us
     - 16.4 us (trim code 15)
   * - kickb below vdd, loop running (startup_kickb)
     - at most 0.1 V
     - 33 uV
   * - current in the vg pull-down (startup_pull)
     - at most 1 nA
     - 0.021 nA
   * - full-scale change, pull-down held off (startup_release)
     - at most 0.01 %
     - 0.0000018 %
   * - top bench code error (function)
     - at most 0.5 LSB
     - 0.115 LSB, then 0.079 LSB (trim code 15)
   * - top bench settling (settling)
     - at most 15 ns
     - 9.8 ns

The loop and bias runs were made before the sink's cascode bias was lowered,
and the first top run before that change too. The compliance figure was
0.0503 % with XM7 at 0.7u/8u. The second top figure comes from the top bench
with operating-point levels, on the core with the regulated reference sink
(commit 8a9122a, ``signoff sim crossings/idac8_crossings.toml
top --corner ff_hot_low``): code error 0.079 LSB, settling 9.8 ns, vg walk
85 uV over the carries and a peak of c of 0.42 V. The code error still misses
the 0.05 LSB that the design aims at there, against 0.034 to 0.040 LSB at the
four corners, and stays listed in ``signoff/pending``.

The compliance miss at this crossing came from the reference sink. At ff,
85 C and 1.08 V the tap and dr sit near 0.42 V, and the sink's cascode of dr
had only 80 mV of drain-source voltage, so the sink current rose 0.125 % as dr
followed the tap up. A wider vcn diode (XM7) lowers the cascode bias. At
1u/8u the crossing gave 0.049 %, but fs_regulation at ss_hot rose from
0.0087 % to 0.049 %, because the lower devices then lose their own margin.
At 0.7u/8u the two give 0.0503 % and 0.016 %. The regulated sink of the
section on compliance margin replaced that bias, and gives 0.0012 % here.

The start-up bench's reference operating point used to fail at this
crossing with "timestep too small" at the bias block's enable inverter, and it
still failed with vg guided to its running value or with nodesets on the bias
nodes. The cause was in the deck, not the circuit. Its supply and enable
sources were PWL waveforms with no DC value, and in an op analysis ngspice's
source stepping scales only DC values, so the supply stayed at 1.08 V while
the rest stepped up from zero. With each source's start value repeated as its
DC value, gmin stepping still fails but source stepping converges, to the
same running loop (632.83 uA) that a plain full-scale deck of the same
netlist finds at this corner.

The start-up row was then measured by ``signoff sim
crossings/idac8_crossings.toml startup --corner ff_hot_low -j 1 --out
build/startup_ff_hot_low`` on the extracted core, with the bias, drivers and
switches from their schematics. The three cases took 16.4 us (en high with vg
at 0 V), 4.2 us (en rising at 2 us) and 0.69 us (supply ramp). The en-high
case is the slowest at every corner, and here it leaves less than 4 us of the
limit. Why it takes twice as long here as at the sign-off corners has not
been examined. In a first run that ended at 21 us the vg mesh was still
settling at the end of that case, and the meter read 1.1 nA of charging
current (of the sign that a pull-down cannot give) as pull-down current. That
case now runs to 31 us, so the release is read on a settled loop.

Trim change with the part running
---------------------------------

The tester changes the trim code while the macro runs and then measures the
full scale again, so the datasheet gives the wait between the two.
``benches/trim_change.sp`` holds idac8_analog at code 255 into the 500 ohm
and 2 pF loads, starts at trim code 32 and at 1 us moves the six trim pins to
the new code. Each pin is driven through 100 ohm by a source that ramps in
10 ns. The deck runs the steps to 31 (every bit switches, the largest step of
btrim inside the expected codes), to 15 and to 47, and repeats the step to 31
with 1 us ramps. Each step takes its final full scale from an operating point
at the new code with the loop running, checked as the startup bench checks
its reference. Its post-processing (``python3 -m idac8 post trim_change``)
gives the time from the 50 % point of the trim0 edge until I(ioutp) last
leaves 0.1 % of that final value, and the largest excursion of btrim from its
starting value.

``make trim-change`` runs ``signoff sim crossings/idac8_crossings.toml
trim_change --corner CORNER -j 1`` at tt and then at ss_hot, about 2.5 minutes
each, and writes ``build/crossings/trim_change_CORNER/``. The figures below
come from that target, with idac8_core from its extracted layout and the bias,
drivers and switches from their schematics. ss_cold and ff_cold were not run.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Step of the trim code
     - Wait at tt
     - Final at tt
     - Wait at ss_hot
     - Final at ss_hot
   * - 32 to 31
     - 1.51 us
     - 636.8 uA
     - 1.82 us
     - 572.7 uA
   * - 32 to 15
     - 1.30 us
     - 572.1 uA
     - 1.58 us
     - 514.6 uA
   * - 32 to 47
     - 1.41 us
     - 701.5 uA
     - 1.70 us
     - 630.9 uA
   * - 32 to 31, 1 us edges
     - 1.59 us
     - 636.8 uA
     - 1.88 us
     - 572.7 uA

Switching the bits shares their gate charge with btrim, which moves by 28 mV
at tt and 30 mV at ss_hot in the step to 31. The full scale dips by about a
fifth (to 511 uA at tt and 465 uA at ss_hot) and recovers through the 1.25 uA feed of the trim
diode and then the monitoring loop. With 1 us edges btrim moves by 25 and
28 mV, and the wait grows by less than 0.1 us.

The datasheet states a wait of 2 us after the last trim pin reaches its new
level, for edges of up to 1 us. It covers the longest wait of these runs,
1.82 us at ss_hot.

Each trim bit breaks before it makes, so a slow edge on a trim pin never joins
vdd to btrim. Before that change the same bench gave 1.53 us at tt with
10 ns edges, but btrim rose by 369 mV with 1 us edges, close to vdd, the
full scale fell to 141 uA and the wait was 2.39 us. A one-off DC sweep of one
bit's trim pin from 0 V to vdd, with btrim held at 0.62 to 0.98 V (schematic,
four corners, not a committed bench), gave a peak current from vdd into btrim
of 0.22 to 11 uA with the old bit and at most 20 pA with the new one.
