* idac8 logic current with en low
* The top bench's clock and codes run while en is held low, so the register stays cleared and
* only the clock tree, the flops' clock stages and the decoder switch. The run ends after the ten
* periods of full-scale steps and major carries that follow the six periods of code 0.
.include stimulus/top.inc

xlogic vddd 0 clk en d0 d1 d2 d3 d4 d5 d6 d7 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 idac8_logic
vddd vddd 0 {vdd}
ven en 0 0

.control
set wr_singlescale
set wr_vecnames
* vectors, named once and used by save and wrdata
set standby_vectors = ( i(vddd) )
save $standby_vectors
tran 0.1n 340n 0 1n
wrdata standby.txt $standby_vectors
.endc
.end
