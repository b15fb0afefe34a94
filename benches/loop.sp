* idac8 monitoring-loop stability, loop broken between vgo and vg
.include ../cells/idac8.spice

xdut vdd 0 en vref trim0 trim1 trim2 trim3 trim4 trim5 in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 in16 in17 in18 ioutp ioutn vgo vg bv bv idac8_analog

* double injection: series voltage vgo to vg, current into vgo
vi vg vgo dc 0 ac 1
ii 0 vgo dc 0 ac 0

* supplies and enable
vdd vdd 0 {vdd}
ven en 0 {vdd}

* reference, trim pins (32 is nominal) and loads
.param trim=32
.include pins.inc

* driver inputs: code 255 with upper=1 (tapped segment 7 on ioutp), 127 with upper=0 (on ioutn)
* One code a run: an operating point guided to one code does not start the other's at ss_cold.
.param upper=1
vin0 in0 0 {vdd}
vin1 in1 0 {vdd}
vin2 in2 0 {vdd}
vin3 in3 0 {vdd}
vin4 in4 0 {vdd}
vin5 in5 0 {vdd}
vin6 in6 0 {vdd}
vin7 in7 0 {vdd*upper}
vin8 in8 0 {vdd*upper}
vin9 in9 0 {vdd*upper}
vin10 in10 0 {vdd*upper}
vin11 in11 0 {vdd*upper}
vin12 in12 0 {vdd*upper}
vin13 in13 0 {vdd*upper}
vin14 in14 0 {vdd*upper}
vin15 in15 0 {vdd}
vin16 in16 0 {vdd}
vin17 in17 0 {vdd}
vin18 in18 0 {vdd}

.control
set wr_singlescale
set wr_vecnames
* vectors, each list named once and used by wrdata
set voltages = ( v(vgo) v(vg) )
set current = ( i(vi) )

op
let tap_v = v(xdut.c7)
let dr_v = v(xdut.xcore.dr)
let vg_v = v(vg)
print tap_v dr_v vg_v
ac dec 20 100 10g
wrdata loop_v.txt $voltages
alter vi acmag=0
alter ii acmag=1
ac dec 20 100 10g
wrdata loop_i.txt $current
.endc
.end
