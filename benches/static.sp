* idac8 static linearity, 256 codes held in turn
.include ../cells/idac8.spice

xdut vdd 0 en vref trim0 trim1 trim2 trim3 trim4 trim5 in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 in16 in17 in18 ioutp ioutn vg vg bv bv idac8_analog

* supplies and enable
vdd vdd 0 {vdd}
ven en 0 {vdd}

* reference, trim pins at code 32 and loads
.param trim=32
.include pins.inc

* driver inputs, one code after another
.include stimulus/static.inc

* KLU, which runs this transient faster than the default solver
.options klu

.control
set wr_singlescale
set wr_vecnames
save v(ioutp) v(ioutn)
tran 1n 9.15u 0 5n
wrdata static.txt v(ioutp) v(ioutn)
.endc
.end
