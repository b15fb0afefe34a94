* idac8 start-up from a disabled loop, en rising at 2 us
.include ../cells/idac8.spice

xdut vdd 0 en vref trim0 trim1 trim2 trim3 trim4 trim5 in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 in16 in17 in18 ioutp ioutn vgo vg bv bv idac8_analog

* meter from the loop amplifier's output into the vg mesh
vgmeter vgo vg 0

* hold=1 ties kickb to vdd, which holds the pull-down off; hold=0 leaves about 1 fA
.param hold=0
rhold xdut.xcore.kickb vdd {1 + (1-hold)*1e15}

* en low for 2 us holds vg at vdd, then rises over 100 ns; enlow=0 keeps en high for the reference
.param enlow=0
vsupply vdd 0 {vdd}
* The DC value repeats the start value, because ngspice's source stepping in op scales only DC values.
venable en_src 0 dc {vdd*(1-enlow)} pwl(0 {vdd*(1-enlow)} 2u {vdd*(1-enlow)} 2.1u {vdd})
ren en_src en 100

* reference, trim pins at code 32 and loads
.param trim=32
.include pins.inc

* code 255, following the supply
vin0 in0 vdd 0
vin1 in1 vdd 0
vin2 in2 vdd 0
vin3 in3 vdd 0
vin4 in4 vdd 0
vin5 in5 vdd 0
vin6 in6 vdd 0
vin7 in7 vdd 0
vin8 in8 vdd 0
vin9 in9 vdd 0
vin10 in10 vdd 0
vin11 in11 vdd 0
vin12 in12 vdd 0
vin13 in13 vdd 0
vin14 in14 vdd 0
vin15 in15 vdd 0
vin16 in16 vdd 0
vin17 in17 vdd 0
vin18 in18 vdd 0

* The case starts from its own operating point with en low, which holds vg at vdd, as the case
* describes; the deck no longer forces vg to 0 V there with an .ic. In some samples that
* operating point needs a transient operating point either way (doc/failures.rst). The reference
* operating point is guided to the running loop.
.nodeset v(vg)={vdd-0.62}

.control
set wr_singlescale
set wr_vecnames
* vectors, each list named once and used by save and wrdata
set point = ( i(vmeas) v(xdut.c7) v(xdut.xcore.dr) v(xdut.xcore.kickb) v(vdd) i(vgmeter) )
set course = ( i(vmeas) v(xdut.xcore.kickb) v(vdd) i(vgmeter) )
save $point $course

* reference: loop running, same corner and seed
op
wrdata startup_ref.txt $point

* same operating point with the pull-down's gate held off
alterparam hold=1
reset
op
wrdata startup_held.txt $point

* en rising at 2 us
alterparam hold=0
alterparam enlow=1
reset
tran 10n 23u
wrdata startup_enable_low.txt $course
.endc
.end
