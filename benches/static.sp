* idac8 static linearity, 256 codes held in turn
.include ../cells/idac8.spice

xdut vdd 0 en vref trim0 trim1 trim2 trim3 trim4 trim5 in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 in16 in17 in18 ioutp ioutn vg vg bv bv idac8_analog

* supplies and static inputs
vdd vdd 0 {vdd}
ven en 0 {vdd}
vref vref_src 0 0.6
rref vref_src vref 1k

* trim code 32
vtrim5 trim5 0 {vdd}
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* driver inputs, one code after another
.include stimulus/static.inc

* loads
rloadp ioutp 0 500
cloadp ioutp 0 2p
rloadn ioutn 0 500
cloadn ioutn 0 2p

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
