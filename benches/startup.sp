* idac8 start-up of bias and monitoring loop at code 255
.include ../cells/idac8.spice

xdut vdd 0 en vref trim0 trim1 trim2 trim3 trim4 trim5 in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 in16 in17 in18 ioutp ioutn vgo vg bv bv idac8_analog

* meter from the loop amplifier's output into the vg mesh
vgmeter vgo vg 0

* hold=1 ties kickb to vdd, which holds the pull-down off; hold=0 leaves about 1 fA
.param hold=0
rhold xdut.xcore.kickb vdd {1 + (1-hold)*1e15}

* run selection: enlow holds en low until 2 us, ramp ramps the supply over 10 us
* Each source repeats its start value as its DC value, because ngspice's source stepping in op
* scales only DC values, and without them the operating point at ff, 85 C and 1.08 V fails.
.param enlow=0 ramp=0
vsupply vdd 0 dc {vdd*(1-ramp)} pwl(0 {vdd*(1-ramp)} 10u {vdd})
venable en_set 0 dc {vdd*(1-enlow)} pwl(0 {vdd*(1-enlow)} 2u {vdd*(1-enlow)} 2.1u {vdd})
ben en_src 0 v = min(v(vdd), v(en_set))
ren en_src en 100

* reference, trim pins (32 is nominal) and loads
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

* vg starts at 0 V; the reference operating point is guided to the running loop
.ic v(vg)=0
.nodeset v(vg)={vdd-0.62}

* KLU, which runs these transients faster than the default solver
.options klu

.control
set wr_singlescale
set wr_vecnames
* vectors, each list named once and used by save and wrdata
set point = ( i(vmeas) v(xdut.c7) v(xdut.xcore.dr) v(xdut.xcore.kickb) v(vdd) i(vgmeter) )
set course = ( i(vmeas) v(xdut.xcore.kickb) v(vdd) i(vgmeter) )
set supply = ( i(vsupply) )
save $point $course $supply

* reference: loop running, same corner, seed and trim
op
wrdata startup_ref.txt $point

* same operating point with the pull-down's gate held off
alterparam hold=1
reset
op
wrdata startup_held.txt $point

* en high with vg at 0 V
* This case settles last (16 us at ff, 85 C and 1.08 V), and the release is read at its end,
* so it runs to 31 us to let the charging current of the vg mesh die away first.
alterparam hold=0
reset
tran 10n 31u 0 100n
wrdata startup_enable_high.txt $course

* en rising at 2 us after vg has been pulled to vdd
alterparam enlow=1
reset
tran 10n 23u 0 100n
wrdata startup_enable_low.txt $course
wrdata startup_enable_low_supply.txt $supply

* supply ramp over 10 us with en high
* The ramp starts from a discharged part, so every node starts at 0 V without an operating point,
* which at -40 C has no devices on and does not converge.
alterparam enlow=0
alterparam ramp=1
reset
tran 10n 31u 0 100n uic
wrdata startup_supply.txt $course
.endc
.end
