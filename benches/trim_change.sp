* idac8 full scale after a trim change at code 255
.include ../cells/idac8.spice

xdut vdd 0 en vref trim0 trim1 trim2 trim3 trim4 trim5 in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 in16 in17 in18 ioutp ioutn vg vg bv bv idac8_analog

* supplies and static inputs
vdd vdd 0 {vdd}
ven en 0 {vdd}
.include reference.inc

* trim pins step from code first to code second at 1 us, through 100 ohm
.param first=32 second=32 edge=1u rise=10n
vtrim0 trim0_src 0 pwl(0 {vdd*(floor(first/1)-2*floor(first/2))} {edge} {vdd*(floor(first/1)-2*floor(first/2))} {edge+rise} {vdd*(floor(second/1)-2*floor(second/2))})
rtrim0 trim0_src trim0 100
vtrim1 trim1_src 0 pwl(0 {vdd*(floor(first/2)-2*floor(first/4))} {edge} {vdd*(floor(first/2)-2*floor(first/4))} {edge+rise} {vdd*(floor(second/2)-2*floor(second/4))})
rtrim1 trim1_src trim1 100
vtrim2 trim2_src 0 pwl(0 {vdd*(floor(first/4)-2*floor(first/8))} {edge} {vdd*(floor(first/4)-2*floor(first/8))} {edge+rise} {vdd*(floor(second/4)-2*floor(second/8))})
rtrim2 trim2_src trim2 100
vtrim3 trim3_src 0 pwl(0 {vdd*(floor(first/8)-2*floor(first/16))} {edge} {vdd*(floor(first/8)-2*floor(first/16))} {edge+rise} {vdd*(floor(second/8)-2*floor(second/16))})
rtrim3 trim3_src trim3 100
vtrim4 trim4_src 0 pwl(0 {vdd*(floor(first/16)-2*floor(first/32))} {edge} {vdd*(floor(first/16)-2*floor(first/32))} {edge+rise} {vdd*(floor(second/16)-2*floor(second/32))})
rtrim4 trim4_src trim4 100
vtrim5 trim5_src 0 pwl(0 {vdd*(floor(first/32)-2*floor(first/64))} {edge} {vdd*(floor(first/32)-2*floor(first/64))} {edge+rise} {vdd*(floor(second/32)-2*floor(second/64))})
rtrim5 trim5_src trim5 100

* code 255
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

* loads outside the macro
.include loads.inc

* guide the operating points to the running loop
.nodeset v(vg)={vdd-0.62}

.control
set wr_singlescale
set wr_vecnames
* vectors, each list named once and used by save and wrdata
set point = ( i(vmeas) v(xdut.c7) v(xdut.xcore.dr) )
set course = ( i(vmeas) v(trim0) v(xdut.xbias.btrim) )
save $point $course

* Each step first takes its final full scale from an operating point at the new code,
* then runs from code 32 through the edge.

* 32 to 31, every bit switches
alterparam first=31
alterparam second=31
alterparam rise=10n
reset
op
wrdata trim_change_ref_to31.txt $point
alterparam first=32
reset
tran 5n 12u 0 20n
wrdata trim_change_to31.txt $course

* 32 to 15
alterparam first=15
alterparam second=15
alterparam rise=10n
reset
op
wrdata trim_change_ref_to15.txt $point
alterparam first=32
reset
tran 5n 12u 0 20n
wrdata trim_change_to15.txt $course

* 32 to 47
alterparam first=47
alterparam second=47
alterparam rise=10n
reset
op
wrdata trim_change_ref_to47.txt $point
alterparam first=32
reset
tran 5n 12u 0 20n
wrdata trim_change_to47.txt $course

* 32 to 31 with 1 us edges on the trim pins
alterparam first=31
alterparam second=31
alterparam rise=1u
reset
op
wrdata trim_change_ref_to31_slow.txt $point
alterparam first=32
reset
tran 5n 12u 0 20n
wrdata trim_change_to31_slow.txt $course
.endc
.end
