Error model
===========

The error model (``idac8/model.py``) gives the figures that the transistor
benches cannot reach in CI time: the linearity yield and monotonic share over
10,000 mismatch arrays, the test sine at every corner, a 4096-point spectrum
and the term of each error mechanism in the odd harmonics of the test sine.
The model bench (``python3 -m idac8 run model``) runs it at every corner, and
the sine bench runs it at tt beside the transistor sine.

Equations
---------

Each unit current is I_u (1 + sigma e), with e drawn from a unit normal
distribution, and a group (15 segments of 16 units, then 8, 4, 2 and 1) is
the sum of its units. For a code c, ioutp carries the groups that are on and
ioutn the rest. The mechanisms act on top of this:

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - Mechanism
     - Model
     - Parameter and its block simulation
   * - Output resistance
     - The loop holds the replica, whose drain sits on the tap, so only the
       side away from the tap moves. Its units see dV = V_side - V_tap more
       across their stack and give I (1 - dV / (I_u Z)).
     - Z per unit through the switch, from a DC sweep of ioutp at code 127
       with the loop closed (``stack_z_mohm``). The unit alone at its drain
       is printed beside it (``unit_z_mohm``).
   * - Loop walk
     - A step of the tap walks vg by h(k) per volt over the following
       periods, and every unit follows with gm/I.
     - h from the period means of vg after a 255 to 128 step, gm/I from a
       gate sweep of one unit.
   * - Switched charge
     - Each unit that changes side adds q(V_p - V_n) to V_p - V_n at the
       edge, turning on and off fitted apart (offset and slope).
     - Segment 0 switched into forced outputs at three output pairs, the
       charge taken against an ideal step one delay after the edge.
   * - Output pole and delay
     - V_p - V_n follows its target through one pole from a delay after each
       edge; a charge q jumps it by q R_L / tau.
     - 10, 50 and 90 % crossings of a full-scale step into the 500 ohm and
       2 pF loads.
   * - Thermal noise
     - A seeded normal term on each period mean, with the variance of the
       .noise density weighted by sinc^2(f T).
     - .noise of V_p - V_n at code 255 from 1 kHz to 1 GHz, the loads made
       noiseless. Checked first against 4kTR of one rppd resistor.

INL and DNL are endpoint figures of each output, the worse of the two, as the
static bench takes them. An array passes when both stay within 0.5 LSB, and is
monotonic when every DNL is above -1 LSB. The SFDR row uses the nominal array
without noise, like the transistor sine. The long spectrum adds the noise.

Unit sigma
----------

The header that signoff gives the model holds the plain corner models,
because the model's rows carry no mismatch samples. The model therefore writes
40 copies of the header with every MOS library section switched to its
``_mismatch`` variant and seeds 1 to 40, runs one unit mirrored from 64
reference units in each, and prints the sigma that it uses
(``model.unit_sigma_pct``). It stops with an error when the 40 currents are
equal or sigma/mean lies outside 0.2 to 5 %. The unit bench's own 40-seed
figure (unit_sigma) comes from signoff's mismatch samples, and the datasheet
gives the two side by side.

The planted fault ``unit_m1_slip`` draws M1 of the unit at L = 0.5 um in place
of 2.3 um. A trial run of the patched copy at ss_cold gave a unit sigma of
2.7 %, which the model turns into a yield far below 99 %. A first choice of
L = 0.23 um gave 4.86 %, too near the 5 % limit of the sigma check, so it was
not kept.

Noise
-----

ngspice has no periodic noise analysis and its devices are silent in a
transient run, so the noise figures are estimates from .noise at one held
code (255), where the whole full scale flows through ioutp and the noise of vg
reaches the output in full. At mid-scale the vg noise is largely common to
both outputs, so the estimate is pessimistic for most codes. The figure is
used only in the long spectrum.

Comparison with the transistors
-------------------------------

The model's SFDR at tt is compared with the transistor sine in the sine
bench's own run (the model_agreement row). Both come from the same corner, the
same trim code (32) and the extracted core, and the model's nominal array
carries no mismatch, like the transistor run. In a trial run of the sine bench
(``signoff sim signoff/idac8.toml sine --corner tt``) the transistor SFDR was
57.91 dB and the model's 56.47 dB, a gap of 1.44 dB against the 3 dB of the
row. In bin 39 the transistors gave -59.23 dBc and the model -56.47 dBc. The
model's switched-charge term is the larger part of that difference (see the
design failures).

The model's spread of INL and DNL over mismatch was compared with the static
bench's 10 mismatch samples at ss_cold and trim code 32 (``make
static-mismatch``, on the schematic netlists of the design before the core was
drawn). The model figures
come from the model bench at ss_cold in the sign-off run that wrote the
datasheet (``build/signoff/idac8/spec/model/ss_cold/model_arrays.txt``, unit
sigma 0.753 %).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Worst over both outputs
     - Model, 10,000 arrays
     - Transistors, 10 samples
   * - INL mean and standard deviation
     - 0.107 and 0.032 LSB
     - 0.136 and 0.046 LSB
   * - INL 5 to 95 % or range
     - 0.063 to 0.164 LSB
     - 0.084 to 0.249 LSB
   * - DNL mean and standard deviation
     - 0.078 and 0.022 LSB
     - 0.093 and 0.032 LSB
   * - DNL 5 to 95 % or range
     - 0.048 to 0.118 LSB
     - 0.057 to 0.151 LSB

Ten arrays drawn from the model reach an INL mean as high as the transistors'
in 0.4 % of 100,000 resampled sets, and a DNL mean as high in 1.6 %.

The comparison was repeated with 40 mismatch samples of the core bench at
ss_cold (``make core-mismatch``, seeds 1 to 40, the drawn core from its
extracted layout with the schematic switches and bias at trim 32, one DC
sweep, so no settling error enters). The model column comes from the model
bench at ss_cold on the same commit (``signoff sim signoff/idac8.toml model
--corner ss_cold``, unit sigma 0.753 %).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Worst over both outputs
     - Model, 10,000 arrays
     - Extracted core, 40 samples
   * - INL mean and standard deviation
     - 0.107 and 0.032 LSB
     - 0.118 and 0.033 LSB
   * - DNL mean and standard deviation
     - 0.078 and 0.022 LSB
     - 0.088 and 0.025 LSB
   * - INL range
     - 0.063 to 0.164 LSB (5 to 95 %)
     - 0.066 to 0.188 LSB

The spreads agree and the means do not: 40 model arrays reach the
transistors' INL mean in 1.5 % of 100,000 resampled sets and their DNL mean in
0.2 %. The missing term was found in the unit sigma itself. The segment
currents of the 40 samples, each divided by its own sample's mean unit current
so that the bias's gain spread drops out, give a unit sigma of 0.793 % over
600 segment draws, and all 19 groups give 0.818 % over 760 draws. That is 5 to
9 % above the 0.753 % of the model's 40 unit runs, which lies inside the 95 %
interval of a 40-seed estimate (0.62 to 0.97 %). Scaled to 0.793 %, the model
gives means of 0.112 and 0.082 LSB, which 40 arrays reach in 15 % (INL) and
5 % (DNL) of resampled sets. The model therefore misses no mechanism that
these runs can show, but its 40-seed sigma, which the specification sets as
its input, reads about 5 % low on these seeds. The four binary groups alone
give 0.85 to 1.03 %, each from 40 draws, which this run cannot resolve from the
segments' figure. The case stays open in ``signoff/pending``
(``model_static_spread``), because the model with its specified input still
misses the transistor means by more than its sampling error.
