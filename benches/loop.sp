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

* driver inputs at code 255
vin0 in0 0 {vdd}
vin1 in1 0 {vdd}
vin2 in2 0 {vdd}
vin3 in3 0 {vdd}
vin4 in4 0 {vdd}
vin5 in5 0 {vdd}
vin6 in6 0 {vdd}
vin7 in7 0 {vdd}
vin8 in8 0 {vdd}
vin9 in9 0 {vdd}
vin10 in10 0 {vdd}
vin11 in11 0 {vdd}
vin12 in12 0 {vdd}
vin13 in13 0 {vdd}
vin14 in14 0 {vdd}
vin15 in15 0 {vdd}
vin16 in16 0 {vdd}
vin17 in17 0 {vdd}
vin18 in18 0 {vdd}

.control
set wr_singlescale
set wr_vecnames

* code 255: tapped segment on ioutp
op
let tap_255_v = v(xdut.c7)
let dr_255_v = v(xdut.xcore.dr)
let vg_255_v = v(vg)
print tap_255_v dr_255_v vg_255_v
ac dec 20 100 10g
wrdata loop255_v.txt v(vgo) v(vg)
alter vi acmag=0
alter ii acmag=1
ac dec 20 100 10g
wrdata loop255_i.txt i(vi)

* code 127: tapped segment on ioutn
alter vin7 dc=0
alter vin8 dc=0
alter vin9 dc=0
alter vin10 dc=0
alter vin11 dc=0
alter vin12 dc=0
alter vin13 dc=0
alter vin14 dc=0
alter vi acmag=1
alter ii acmag=0
op
let tap_127_v = v(xdut.c7)
let dr_127_v = v(xdut.xcore.dr)
let vg_127_v = v(vg)
print tap_127_v dr_127_v vg_127_v
ac dec 20 100 10g
wrdata loop127_v.txt v(vgo) v(vg)
alter vi acmag=0
alter ii acmag=1
ac dec 20 100 10g
wrdata loop127_i.txt i(vi)
.endc
.end
