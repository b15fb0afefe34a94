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
     - 0.115 LSB (trim code 15)
   * - top bench settling (settling)
     - at most 15 ns
     - 9.8 ns

The loop and bias runs were made before the sink's cascode bias was lowered,
and the top run before that change too. The compliance figure is from the
final core, with XM7 at 0.7u/8u.

The compliance miss at this crossing came from the reference sink. At ff,
85 C and 1.08 V the tap and dr sit near 0.42 V, and the sink's cascode of dr
had only 80 mV of drain-source voltage, so the sink current rose 0.125 % as dr
followed the tap up. A wider vcn diode (XM7) lowers the cascode bias. At
1u/8u the crossing gave 0.049 %, but fs_regulation at ss_hot rose from
0.0087 % to 0.049 %, because the lower devices then lose their own margin.
At 0.7u/8u the two give 0.0503 % and 0.016 %, and that size is kept. The case
is listed in ``signoff/pending``.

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
