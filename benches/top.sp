* idac8 whole-circuit bench at 50 MS/s
.include ../cells/idac8.spice
.include stimulus/top.inc

xdut vdd 0 vddd 0 d0 d1 d2 d3 d4 d5 d6 d7 clk en vref trim0 trim1 trim2 trim3 trim4 trim5 ioutp ioutn idac8

* supplies and static inputs
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 100
vref vref_src 0 0.6
rref vref_src vref 1k

* trim pins from the trim code (32 is nominal)
.param trim=32
vtrim0 trim0 0 {vdd*(floor(trim/1)-2*floor(trim/2))}
vtrim1 trim1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim2 trim2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
vtrim3 trim3 0 {vdd*(floor(trim/8)-2*floor(trim/16))}
vtrim4 trim4 0 {vdd*(floor(trim/16)-2*floor(trim/32))}
vtrim5 trim5 0 {vdd*(floor(trim/32)-2*floor(trim/64))}

* loads outside the macro
rloadp ioutp 0 500
cloadp ioutp 0 2p
rloadn ioutn 0 500
cloadn ioutn 0 2p

* KLU, which runs this transient faster than the default solver
.options klu

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(ioutp) v(ioutn) v(xdut.vg) v(xdut.xanalog.c0) v(xdut.xanalog.c1) v(xdut.xanalog.c2) v(xdut.xanalog.c3) v(xdut.xanalog.c4) v(xdut.xanalog.c5) v(xdut.xanalog.c6) v(xdut.xanalog.c7) v(xdut.xanalog.c8) v(xdut.xanalog.c9) v(xdut.xanalog.c10) v(xdut.xanalog.c11) v(xdut.xanalog.c12) v(xdut.xanalog.c13) v(xdut.xanalog.c14) v(xdut.xanalog.c15) v(xdut.xanalog.c16) v(xdut.xanalog.c17) v(xdut.xanalog.c18)
tran 0.1n 660n 0 1n
wrdata top.txt v(clk) v(ioutp) v(ioutn) v(xdut.vg) v(xdut.xanalog.c0) v(xdut.xanalog.c1) v(xdut.xanalog.c2) v(xdut.xanalog.c3) v(xdut.xanalog.c4) v(xdut.xanalog.c5) v(xdut.xanalog.c6) v(xdut.xanalog.c7) v(xdut.xanalog.c8) v(xdut.xanalog.c9) v(xdut.xanalog.c10) v(xdut.xanalog.c11) v(xdut.xanalog.c12) v(xdut.xanalog.c13) v(xdut.xanalog.c14) v(xdut.xanalog.c15) v(xdut.xanalog.c16) v(xdut.xanalog.c17) v(xdut.xanalog.c18)
.endc
.end
