Design failures
===============

Each entry is a failure met while building idac8, with its cause and the fix.
They are kept so that the same slip is not made twice.

Trim reference 34 % high
------------------------

The first trim mirror of idac8_bias gave an iref 34 % above its design value.
The NMOS sink that feeds the trim diode was not cascoded, and this kit's
sg13_lv NMOS gains about a third of its current between 0.25 and 0.8 V of drain
voltage (DIBL). The sink and its own diode are now both cascoded, with the
cascode gates lifted about 0.2 V above the mirror gate by a 160 kOhm rppd.

V-to-I input pair in triode at ss_hot
-------------------------------------

A wide NMOS input pair in the V-to-I OTA left the pair about 0.1 V of
drain-source voltage at ss_hot, so the loop gain fell to 24 to 32 dB. The pair
is now W/L = 4u/2u, which shares the headroom between the pair and its tail.

Junction areas given in square micrometres as metres
----------------------------------------------------

A draft unit cell had ``as=1.36u``, which ngspice reads as 1.36e-6 m2
(1.36 mm2). The junction capacitance froze the common node c completely in a
transient. Areas are now written with the ``p`` suffix (``as=1.564p`` is
1.564 um2).

Wide single-finger PMOS switch
------------------------------

A 32 um PMOS switch drawn as one finger put c at 0.669 V where the same width in
1 um fingers gave 0.499 V. The kit's sg13_lv_pmos model goes wrong on single
fingers much wider than 10 um. The switches now use one 1 um finger per unit of
weight (``ng = weight``).

Waiting switch gate pulled below vss
------------------------------------

In the first make-before-break driver the gate that waits to rise floated during
the transition and was pulled 0.3 V below vss through the switch's gate to
source capacitance, which doubled the dip of c. Each output is now driven by a
NAND of its phase and a late copy of it, which holds the waiting gate low until
the other gate has fallen.

Switch level vsw drooping over full-scale steps
-----------------------------------------------

With vsw held only by a 20 uA source and 5 pF, each full-scale step took about
0.78 pC from it, and the droop built up from step to step. In the top bench at
tt the vg excursion 10 ns after a step grew from 26 to 176 uV over five steps
(the budget is 98 uV), and the last step settled in 13.8 ns. vsw now comes from
a regulator with a PMOS pass device and 33 pF of NMOS capacitance. The same
bench then gave 23 uV and 7.9 ns.

Cascode bias outside its window at ff_cold
------------------------------------------

A PMOS diode copy of the cascode put vdd - vcas at 0.666 V at ff_cold, where the
units need 0.73 V +- 0.02 V, because M2's VSG alone spreads by 90 mV over the
corners. The drop now comes from I0 / 2 through an rppd of 2.41 R0, which holds
it at 0.720 to 0.724 V at every corner. At ss_hot with c at 0.68 V, M2 is still
7 mV short of saturation in a unit-copy check.

Trimmed full scale follows the supply
-------------------------------------

The drift bench keeps the 27 C, 1.2 V trim code and moves the supply. In the
first cut the full scale changed by 0.27 to 0.36 % (0.359 % at ss_cold) from
1.08 to 1.32 V, against the 0.2 % of the ``fs_supply`` row. A DC sweep at tt
showed that iref itself moved 0.44 % of the 0.52 %, because the trim mirror's
output devices had their drains straight on iref, so their VSD followed vdd
while the diode's did not. Both sides of the trim mirror are now cascoded from
a common gate pcas. That alone left 0.21 % at ss and 85 C, and a probe on each
branch showed the trim diode's own current moving 0.15 %: the 1u/1u cascode of
its NMOS sink left the lower device about 0.1 V of drain voltage and little
output resistance, while btrim above it follows vdd. The sink cascodes are now
8u/2u. The drift bench then gave 0.120 % (tt), 0.126 % (ss_cold) and 0.119 %
(ff_cold).

Leak on the OTA's matched input
-------------------------------

The first copy of dr's loads on the inverting input node ri held an off NMOS
(drain on ri, gate and source on vss) as the copy of the sink's drain. Its
subthreshold leakage of about 29 nA at 85 C flowed through the 200 kOhm copy of
rs and put a 5.8 mV offset between the OTA inputs, which moved the full scale by
1.2 % at ss and 85 C. A DC sweep of the analog part over temperature showed it
as dr - c7 = -4.8 mV. The copy is now a half-width NMOS with drain and source
both on ri, which gives the same junction area and carries no current.

Static sweep off by one code
----------------------------

The first static deck decoded the thermometer bits as ``code/16 >= k``
instead of ``code/16 > k``, so code 0 already steered one segment to ioutp
(20 mV on ioutp, 40 uA). The operating point at code 0 showed it. The
threshold is now between ``16 (k + 1) - 1`` and ``16 (k + 1)``.

Static sweep stalls at every driver flip
----------------------------------------

A DC sweep of the analog part over the 256 codes needed gmin stepping at every
point and took 5 to 13 s per code, because each code step flips a driver whose
make-before-break feedback makes the solution jump. An abrupt step also ended
in a failed operating point, and the trim sweep failed the same way at its
trim-switch flips. The static bench now holds each code for 100 ns in a
transient, and the trim procedure takes one operating point per measurement.

Segment line beside dr in the drawn core
----------------------------------------

The first drawn core passed DRC, LVS and core_inl, but the static bench on
the extracted core gave 0.263 LSB of INL and DNL at ff_cold, against 0.25 LSB.
Within each 50 ns hold the output carrying most units drifted by up to
0.35 LSB, and vg walked by 0.14 mV after every toggle of the single-unit
segment. The extracted netlist showed 35 fF between c18 and dr: their vertical
lines were neighbours over the whole height of the array, so each 16.5 mV step
of c18 kicked dr by several millivolts and the loop integrated it. The east
bus now places dr, ri and the OTA's nodes apart from the segment lines, which
come last after ibias, and the largest coupling from a segment line into dr
or ri is the tap's own 15 fF on both. The static bench at ff_cold then gave
0.033 LSB of INL and 0.022 LSB of DNL on the extracted core.

Reference sink out of saturation at ff, 85 C and 1.08 V
-------------------------------------------------------

The compliance command at the crossing of ff transistors, bcs passives, 85 C
and 1.08 V gave 0.125 % against the 0.05 % of fs_regulation. A copy of the
deck that printed the sink current showed it rising 0.125 % as dr followed the
tap from 0.396 to 0.421 V. An operating point there put the cascode of dr at
80 mV of drain-source voltage, because the vcn diode (XM7, 0.5u/8u) held the
cascode gates 0.55 V up. A 1u/8u diode gave 0.049 % at the crossing but
0.049 % at ss_hot, where the sink's lower devices then ran short of drain
voltage. XM7 was then made 0.7u/8u: 0.0503 % at the crossing and 0.016 % at
ss_hot (extracted core).

That left no margin against the design aim of 0.025 %, and the slow-NMOS,
fast-PMOS skew at 85 C and 1.08 V gave 0.024 %. The cause was the sink's
output conductance as a whole, about 40 MOhm: its 4u/12u lower device moves
18 to 20 %/V with its drain voltage in this kit's model, and the 8u/2u cascode
on a diode bias shielded it by a factor of about 31 only, less where dr fell
near the cascode's saturation voltage. Instead of a cascode bias that follows
dr, both cascode gates are now driven by NMOS amplifiers that hold the lower
devices' drains at one VGS, and the worst of the nine compliance corners is
0.0012 % (extracted core). The vcn diode is gone.

Code error at ff, 85 C and 1.08 V (open)
----------------------------------------

The top bench's code sequence at ff transistors, bcs passives, 85 C and
1.08 V gave 0.14 LSB of code error (schematic, trim 12), against about
0.03 LSB at the four sign-off corners. It is well inside the 0.5 LSB of the
function row, but it is a gain error that follows the signal. The changes
below were run at that crossing, and the same sequence was run at tt:

.. list-table::
   :header-rows: 1

   * - Change
     - Netlist
     - tt code error
     - Crossing code error
     - Crossing vg walk
   * - none (first cut)
     - schematic
     - 0.030 LSB
     - 0.140 LSB
     - 269 uV
   * - inverting input through a copy of rs and of dr's loads
     - schematic
     - 0.076 LSB
     - 0.143 LSB
     - 164 uV
   * - the above and 20 pF from vg to vdd (not kept)
     - schematic
     - not run
     - 0.121 LSB
     - 99 uV
   * - the above without the vg capacitor, and an ideal 10 pF from vcas to vdd
     - schematic
     - 0.012 LSB
     - 0.101 LSB
     - 171 uV
   * - the same with the drawn core and 10 pF of PMOS capacitance on vcas (kept; run before the bus fix below and the new XM7)
     - extracted core
     - 0.028 LSB
     - 0.115 LSB
     - 97 uV

The matched input path alone made tt worse, although an AC run at tt showed
it cutting the transfer from the tap to vg between 1 and 10 MHz by a factor
of ten. A run that saved vcas, vsw, dr, ri and the tap showed why: the c
lines move by up to 17 mV between codes and kick vcas through the cascodes'
drain overlap (5.6 mV at the step to code 127, still 2.3 mV low 200 ns
later), and the first cut's direct tap connection had partly cancelled that
error. vcas now carries 10 pF of PMOS capacitance to vdd, which kept the
start-up at ss_cold at 8.2 us. The crossing still shows 0.115 LSB on the
extracted core, so it stays open. A low-impedance vcas source and less
coupling from the c lines into vg (80 fF in the drawn core) are the next
steps.

Model fault too near the sigma check
------------------------------------

The first planted slip for the error model drew M1 of the unit at
L = 0.23 um. A trial run of the patched copy at ss_cold gave a unit sigma of
4.86 %, within 0.15 % of the 5 % at which the model stops, so a small change
of the kit's models would have turned a caught fault into a crashed run. The
slip is now L = 0.5 um, which gave 2.7 % in a trial at ss_cold.

Model spread below the transistor spread (open)
-----------------------------------------------

At ss_cold the model's worst INL over its 10,000 arrays has a mean of about
0.107 LSB, and the 10 transistor mismatch samples of the static bench had a
mean of 0.136 LSB (DNL 0.078 against 0.093 LSB), with a chance of about 0.4 %
in the model. Forty samples of the extracted core bench (a DC sweep, so no
settling error) give 0.118 LSB and 0.088 LSB, still above the model by more
than its sampling error. The cause is the unit sigma: the segment currents of
those samples give 0.793 % per unit, against the 0.753 % that the model's own
40 unit runs measure and use. A 40-seed sigma has a standard error of about
11 %, and with 0.793 % the model's means fall within its sampling error
(``doc/model.rst``). The model keeps the 40-seed sigma, because the
specification names that run as its input, and the case stays listed.

Switched charge above its share of the bin-39 budget (open)
-----------------------------------------------------------

The model's switched-charge term in bin 39 of the test sine is about
-62 dBc at tt, against the -66.5 dBc that the SFDR budget gives each
mechanism, and the model's total in bin 39 is about -56.5 dBc against the
-57 dBc aim. The term comes from the charge that a switched segment moves as
its common node settles to the new output's level, which grows with the
voltage between the outputs and differs between turning on and off.

In the transistor sine at tt (``signoff sim signoff/idac8.toml sine --corner
tt``) bin 39 holds -59.23 dBc at 146 degrees. Less the model's quantization
term (-60.03 dBc at 172 degrees), the circuit's own part is about -66.6 dBc,
within its share of the budget, so the model overstates the switched charge by
about 5 dB. The forced outputs of its block simulation are the likely
difference, because they hold each output still while the segment settles,
but no run has tested this. Both SFDR rows hold their 50 dB with more than
6 dB to spare, so no circuit change was made.

Slow trim edge joined vdd to btrim
----------------------------------

Each trim bit first had one inverter, a transmission gate from btrim and a
pull-up to vdd whose gate was the trim pin itself. While a trim pin passed
through mid-supply, the pull-up and the gate conducted together. A one-off DC
sweep of one bit's schematic passed 0.22 to 11 uA from vdd into btrim over the
four corners, up to nine times the 1.25 uA that feeds the trim diode. In the
trim-change bench at tt (extracted core, schematic bias), 1 us edges on the
trim pins lifted btrim by 369 mV, the full scale fell to 141 uA, and the wait
after the change grew from 1.53 to 2.39 us. In a one-off run of the same deck,
edges of 100 ns still doubled the step of btrim (72 against 30 mV). The bit now
breaks before it makes. A low-threshold inverter pair drives the pull-up's gate
and a high-threshold inverter drives the transmission gate, so the pull-up is
off before the gate turns on and on only after it is off. The same sweep now
gives at most 20 pA, and 1 us edges move btrim by 25 mV.

Core supply fed through one narrow line and one via
---------------------------------------------------

The first drawn core took the whole array current (0.64 mA at full scale) from
its vdd pin on a 0.3 um Metal4 line 151 um long and one Via3 cut. That is over
the kit's 0.6 mA for such a line and 0.4 mA for one cut, and the line dropped
30 to 45 mV, which the unit stack's 0.73 +- 0.02 V from vdd to vcas cannot
spare. No bench showed it, because Magic extracts capacitance only. vdd now
enters on an 8 um Metal5 bar with a 2 um Metal5 strap over every column and a
via array down to every row rail, and the busy periphery rails have Metal5
feeders of their own. ``layout/idac8_core.tcl`` prints the table of every
supply path and fails ``make layout`` when a path carries more than half of
the kit's limit or drops more than 5 mV.

Start-up reference with no operating point at ff, 85 C and 1.08 V
-----------------------------------------------------------------

The reference operating point of the startup bench did not converge at the
ff_hot_low crossing. Gmin and source stepping failed, and the transient
operating point that ngspice then tried stopped with "timestep too small" at
the bias block's enable inverter. A nodeset of vg at its running value and
nodesets of the bias nodes did not help. The cause was in the deck: the supply
and enable sources were given as PWL waveforms alone, and ngspice's source
stepping in an op analysis scales only a source's DC value. The supply stayed
at 1.08 V while the other sources stepped up from zero, so source stepping had
no path to follow. The sources now repeat their start value as a DC value, and
source stepping finds the running loop at the same corner. The mismatch deck's
enable source got the same fix.

Supply ramp started from a failed operating point at ss_cold
------------------------------------------------------------

Once a failed operating point counted as a failed run, the startup bench
failed at ss_cold. The supply-ramp case begins with vdd at 0 V, and at -40 C
no device conducts there, so gmin and source stepping both failed and ngspice
took a transient operating point without a word in the figures. That case now
starts with ``uic`` from the discharged part, every node at 0 V, which is the
state that the ramp describes.

Whole-circuit operating point lost with KLU
-------------------------------------------

With ``.options klu`` in the top bench, the operating point of the whole
circuit at ss_cold failed gmin stepping, source stepping and the transient
operating point, and the run stopped on NaN node voltages: at -40 C, while
gmin is stepped, the cascode node of one unit is left with no conductance and
KLU reports a singular matrix where the default solver pivots round it. The
top bench first went back to the default solver, with which its run at ss_cold
took 13.7 minutes. It now uses KLU with a shunt of 1 TOhm from every node to
ground (``rshunt=1e12``, at most 1.2 pA a node), with which the same
operating point converges and the run at ss_cold takes 5.3 minutes. Against
the default solver's run the shunt and KLU moved the code error by 0.001 LSB,
the settling time by 0.03 ns and the start level by 0.002 LSB, at ss_cold
and at tt.

Operating points spent in gmin stepping
---------------------------------------

Every operating point of the analog part on the extracted core began with a
singular matrix or a Newton run that did not converge, and then took about
1,200 iterations of dynamic gmin stepping: 12 to 30 s each, about 225 of them
in one sign-off, most of the trim bench's time. A nodeset on vg alone did not
help. A guide of nodesets for every named net of the analog part converges in
5 to 80 iterations, with three conditions found by trying:

* The guide must be taken at the deck's own temperature and supply. From the
  nets at 27 C and 1.2 V, the operating points at -40 C and 1.08 V and at
  85 C fell back to gmin stepping, at any process corner, while the trim
  search at 27 C converged at ss and ff from the typical corner's nets. The
  guide holds one section for each sign-off corner's temperature and supply.
* The drivers' and trim bits' nets must be in it. With them left free,
  because they follow the code, the operating points at ss_cold fell back to
  gmin stepping even from the same corner's nets. The guide keeps a template of
  each state, and each deck gets each driver's and bit's own state. The loop
  bench changed its code within one run, so its later points started from
  the first code's drivers and fell back at every corner; it now runs each
  code on its own.
* A DC sweep ignores nodesets. The first try replaced the drift bench's
  supply sweeps by single operating points in one run, guided by the nets at
  27 C; it was slower, because those nets do not guide the points at -40 C
  and 85 C. The drift bench now runs each temperature on its own, from the
  guide's nearest section; at tt the points at -40 C and 85 C converge from
  it, and those at 27 C and 1.08 or 1.32 V still fall back to gmin stepping.
  The model's stack is two operating points. The compliance sweep still
  starts from gmin stepping.

The operating point of the whole circuit still needs gmin stepping from the
guide, because the register's flip-flops start free.

Trim search rescued by a transient operating point
--------------------------------------------------

In one mismatch sample at ss_cold (seed 4, trim code 44) the operating point
of the analog part failed gmin and source stepping, and ngspice took a
transient operating point instead, which gave a full scale 0.01 % away from
the converged one. Such a run now fails. Every deck that the command benches
build around the analog part sets a nodeset on vg near its running value
(vdd - 0.62 V), with which the same sample converges without gmin or source
stepping.

Held-off operating point failed in one mismatch sample (open)
-------------------------------------------------------------

In the start-up mismatch run at ff_cold, seed 19, the operating point with
kickb held at vdd did not converge, while the reference point of the same
sample did. Gmin and source stepping failed and ngspice fell back to a
transient operating point, so the sample gives no figure. The cause has not
been found and no fix has been made.

Switched charge hung on where the time steps fell
-------------------------------------------------

The model takes each unit's switched charge as the integral of the output
current's difference against an ideal step one delay after the input edge.
The trapezoid ran over the samples with the ideal step sampled too, so the
step's edge counted at whichever time step lay next to it. With the largest
step at 0.2 ns in place of 0.05 ns the charges moved by up to 1.4 %, and at
0.5 ns by up to 20 %, which made a longer step look wrong. The ideal step's
integral is now taken exactly (``idac8/characterise.py``, with a known-answer
case in ``tests/test_model.py``); the charges then move by at most 0.52 % at
0.2 ns, and the switched-charge transients take that step.

Output resistance through the switches rests on a sub-nanoampere difference (open)
----------------------------------------------------------------------------------

The model's stack resistance comes from the full scale at ioutp forced to
0.15 and 0.17 V at code 127: a difference of about 0.3 nA in 317 uA, far
below what an operating point's tolerance (reltol 1e-4) guarantees. When
the DC sweep was replaced by two operating points that each start from the
guide, the figure moved from 9,496 to 8,738 MOhm at tt (3,971 to 3,838 at
ss_cold), which is the spread that the tolerance allows rather than a change
of the circuit. The term that it feeds lies near -119 dBc, so no figure of
the specification moves; a wider voltage step would give a firmer figure and
has not been tried.

En-low operating point lost in start-up mismatch samples (open)
---------------------------------------------------------------

The start-up mismatch deck held ``.ic v(vg)=0`` from the full start-up
bench, where it sets the first case (en high, vg at 0 V). In the mismatch
deck the only transient is the en-low case, so its operating point had vg
forced to 0 V while en low drives it to vdd. On the drawn core with the
regulated reference sink this operating point failed gmin and source
stepping, and ngspice took a transient operating point, in 13 of the samples
that had finished when the run was stopped (ss_cold seeds 1, 10, 13, 18, 20,
24, 29, 32, 33 and 38; ff_cold seeds 7, 9 and 40), so those runs failed. The
case is meant to start with vg held at vdd by en low, so the deck now starts
from its own operating point with en low. That did not mend it: the same
operating point still fails in about as many samples, though not the same
ones (ss_cold seed 10 now converges, seeds 12 and 16 now fail). With en low
the bias is off and several nodes are held only by leakage; that this leaves
the matrix close to singular at -40 C is a guess that has not been checked.
No fix has been found; the samples
without a figure are listed in ``doc/crossings.rst``. The full start-up bench
converges at its four corners without mismatch.

Binary slices switching 41 to 125 ps away from the segments
-----------------------------------------------------------

The first steering bench drove each slice's input through a copy of the
register's output stage and measured each gp and gn at half of vsw. The binary
slices' edges lay 41 ps (ff_cold) to 125 ps (ss_cold) from the segments' mean,
although every driver and switch device scaled with the weight. Two effects do
not scale. The register stage drives a segment's input 16 times as hard as the
weight-1 input, so the segments' make edges start later. Each driver node also
carries a fixed part (diffusion ends, narrow-width effect) that slows the
weight-1 break edge by about 100 ps at ss_cold. With ideal input edges the
binary slices alone lagged by 2 to 104 ps. Every slice now has the segment's
driver, and each binary slice's gates carry a dummy switch pair that makes up
the 16 units, with its source, drain and bulk on the slice's own c so that it
carries no current. The residual on the schematic is 4.2 to 10.8 ps (ss_cold,
signoff/pending), from the lighter c lines of the binary slices. A dummy pair
tied to vdd in place of c still left 41 ps, because its gate capacitance
follows a different curve.

En-low supply current read from the start of its stretch
--------------------------------------------------------

The first en-low vdd current of the start-up bench, averaged over the whole
2 us before en rises, read 195 nA at tt. The bench's ``.ic v(vg)=0``, which
sets its first case, holds in every transient of the deck, so the en-low case
also starts with vg at 0 V. Its operating point draws 215 uA, and the current
then falls for microseconds while en pulls the vg mesh up to vdd: 452 nA over
the first 0.5 us and 104 nA over the last. The figure is now the mean over the
last 0.5 us before en rises, printed with its fall between the two halves of
that window (2.0 % at tt). While that fall is positive the figure is an upper
bound of the settled current. It is not settled at every corner: at ss_cold the
current dips below zero near 0.5 us and is still rising at 2 us (3.2 nA over
the last 0.5 us, 3.4 nA over its last quarter), so there the figure is below
the settled current. A settled en-low current needs a longer en-low stretch
that starts from the en-low state, which this bench does not have.
