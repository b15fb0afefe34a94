* idac8 whole-circuit bench at 50 MS/s
.include ../cells/idac8.spice
.include stimulus/top.inc

xdut vdd 0 vddd 0 d0 d1 d2 d3 d4 d5 d6 d7 clk en vref trim0 trim1 trim2 trim3 trim4 trim5 ioutp ioutn idac8

* supplies and enable
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 100

* reference, trim pins (32 is nominal) and loads
.param trim=32
.include pins.inc

* guide the operating point to the running loop
.nodeset v(xdut.vg)={vdd-0.62}

* KLU, which runs this transient in 5.3 minutes at ss_cold against 13.7 with the default solver.
* Its operating point of the whole circuit at ss_cold needs the shunt of 1 TOhm from every node
* to ground (1.2 pA at most), because at -40 C a unit's cascode node is left with no conductance
* while gmin is stepped, and KLU then gives a singular matrix.
.options klu rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
* vectors, each list named once and used by save and wrdata
set top_vectors = ( v(clk) v(ioutp) v(ioutn) v(xdut.vg) v(xdut.xanalog.c0) v(xdut.xanalog.c1) v(xdut.xanalog.c2) v(xdut.xanalog.c3) v(xdut.xanalog.c4) v(xdut.xanalog.c5) v(xdut.xanalog.c6) v(xdut.xanalog.c7) v(xdut.xanalog.c8) v(xdut.xanalog.c9) v(xdut.xanalog.c10) v(xdut.xanalog.c11) v(xdut.xanalog.c12) v(xdut.xanalog.c13) v(xdut.xanalog.c14) v(xdut.xanalog.c15) v(xdut.xanalog.c16) v(xdut.xanalog.c17) v(xdut.xanalog.c18) )
set vdd_vectors = ( i(vdd) )
set vddd_vectors = ( i(vddd) )
save $top_vectors $vdd_vectors $vddd_vectors
tran 0.1n 660n 0 1n
wrdata top.txt $top_vectors
wrdata top_vdd.txt $vdd_vectors
wrdata top_vddd.txt $vddd_vectors
.endc
.end
