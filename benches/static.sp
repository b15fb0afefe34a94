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

* start from the guide's nets at code 0 and trim code 32, which at the typical corner spares the
* operating point gmin stepping (at the other corners it falls back to gmin stepping)
.include static_guide.inc

* KLU, which runs this transient faster than the default solver
* reltol of 1e-3 in place of the sign-off's 1e-4: at ff_cold it moved no code's level by more
* than 0.002 LSB (INL 0.0299 and 0.0295 LSB) and took 5.0 minutes in place of 9.0
.options klu reltol=1e-3

.control
set wr_singlescale
set wr_vecnames
* vectors, each list named once and used by save and wrdata
set static_vectors = ( v(ioutp) v(ioutn) )
save $static_vectors
tran 1n 9.15u 0 5n
wrdata static.txt $static_vectors
.endc
.end
