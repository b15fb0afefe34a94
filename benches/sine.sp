* idac8 sine bench, 128-sample coherent record of 13 cycles
.include ../cells/idac8.spice
.include stimulus/sine.inc

xdut vdd 0 vddd 0 d0 d1 d2 d3 d4 d5 d6 d7 clk en vref trim0 trim1 trim2 trim3 trim4 trim5 ioutp ioutn idac8

* supplies and enable
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 100

* reference, trim pins and loads
.param trim=32
.include pins.inc

* KLU, which runs this transient faster than the default solver
.options klu

.control
set wr_singlescale
set wr_vecnames
* vectors, each list named once and used by save and wrdata
set sine_vectors = ( v(clk) v(ioutp) v(ioutn) i(vdd) i(vddd) )
save $sine_vectors
tran 0.1n 2740n 0 1n
wrdata sine.txt $sine_vectors
.endc
.end
