* idac8 steering column, full-scale steps from the schematic core and bias
.include ../cells/idac8_core.spice
.include ../cells/idac8_unit.spice
.include ../cells/idac8_ota.spice
.include ../cells/idac8_bias.spice
.include ../cells/idac8.spice

xdut vdd 0 en vref trim0 trim1 trim2 trim3 trim4 trim5 in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 in16 in17 in18 ioutp ioutn vg vg bv bv idac8_analog

* wiring of the drawn core, which the schematic core lacks
.include core_wiring.inc

* supplies and enable
vdd vdd 0 {vdd}
ven en 0 {vdd}

* reference, trim pins (32 is nominal) and loads
.param trim=32
.include pins.inc

* launch code 0, 255 at 20 ns, 0 at 80 ns
* The DC value sets the operating points, the PWL the transient.
vlaunch launch 0 dc 0 pwl(0 0 20n 0 20.01n {vdd} 80n {vdd} 80.01n 0)

* driver inputs through copies of the register's output stage
* Each line has the two inverters that drive Q in the kit's sg13g2_dfrbpq_1, so its edge is the register's.
xlaunch_n0 mid0 launch 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xlaunch_p0 mid0 launch vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xout_n0 in0 mid0 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xout_p0 in0 mid0 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xlaunch_n1 mid1 launch 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xlaunch_p1 mid1 launch vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xout_n1 in1 mid1 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xout_p1 in1 mid1 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xlaunch_n2 mid2 launch 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xlaunch_p2 mid2 launch vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xout_n2 in2 mid2 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xout_p2 in2 mid2 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xlaunch_n3 mid3 launch 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xlaunch_p3 mid3 launch vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xout_n3 in3 mid3 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xout_p3 in3 mid3 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xlaunch_n4 mid4 launch 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xlaunch_p4 mid4 launch vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xout_n4 in4 mid4 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xout_p4 in4 mid4 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xlaunch_n5 mid5 launch 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xlaunch_p5 mid5 launch vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xout_n5 in5 mid5 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xout_p5 in5 mid5 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xlaunch_n6 mid6 launch 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xlaunch_p6 mid6 launch vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xout_n6 in6 mid6 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xout_p6 in6 mid6 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xlaunch_n7 mid7 launch 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xlaunch_p7 mid7 launch vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xout_n7 in7 mid7 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xout_p7 in7 mid7 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xlaunch_n8 mid8 launch 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xlaunch_p8 mid8 launch vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xout_n8 in8 mid8 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xout_p8 in8 mid8 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xlaunch_n9 mid9 launch 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xlaunch_p9 mid9 launch vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xout_n9 in9 mid9 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xout_p9 in9 mid9 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xlaunch_n10 mid10 launch 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xlaunch_p10 mid10 launch vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xout_n10 in10 mid10 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xout_p10 in10 mid10 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xlaunch_n11 mid11 launch 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xlaunch_p11 mid11 launch vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xout_n11 in11 mid11 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xout_p11 in11 mid11 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xlaunch_n12 mid12 launch 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xlaunch_p12 mid12 launch vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xout_n12 in12 mid12 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xout_p12 in12 mid12 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xlaunch_n13 mid13 launch 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xlaunch_p13 mid13 launch vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xout_n13 in13 mid13 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xout_p13 in13 mid13 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xlaunch_n14 mid14 launch 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xlaunch_p14 mid14 launch vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xout_n14 in14 mid14 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xout_p14 in14 mid14 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xlaunch_n15 mid15 launch 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xlaunch_p15 mid15 launch vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xout_n15 in15 mid15 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xout_p15 in15 mid15 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xlaunch_n16 mid16 launch 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xlaunch_p16 mid16 launch vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xout_n16 in16 mid16 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xout_p16 in16 mid16 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xlaunch_n17 mid17 launch 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xlaunch_p17 mid17 launch vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xout_n17 in17 mid17 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xout_p17 in17 mid17 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xlaunch_n18 mid18 launch 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xlaunch_p18 mid18 launch vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xout_n18 in18 mid18 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xout_p18 in18 mid18 vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u

.control
set wr_singlescale
set wr_vecnames
set level_vectors = ( v(ioutp) v(ioutn) v(vg) v(xdut.c7) v(xdut.xcore.dr) )
set step_vectors = ( v(launch) v(in0) v(ioutp) v(ioutn) v(xdut.vsw) v(xdut.xsteer.gp0) v(xdut.xsteer.gn0) v(xdut.xsteer.gp1) v(xdut.xsteer.gn1) v(xdut.xsteer.gp2) v(xdut.xsteer.gn2) v(xdut.xsteer.gp3) v(xdut.xsteer.gn3) v(xdut.xsteer.gp4) v(xdut.xsteer.gn4) v(xdut.xsteer.gp5) v(xdut.xsteer.gn5) v(xdut.xsteer.gp6) v(xdut.xsteer.gn6) v(xdut.xsteer.gp7) v(xdut.xsteer.gn7) v(xdut.xsteer.gp8) v(xdut.xsteer.gn8) v(xdut.xsteer.gp9) v(xdut.xsteer.gn9) v(xdut.xsteer.gp10) v(xdut.xsteer.gn10) v(xdut.xsteer.gp11) v(xdut.xsteer.gn11) v(xdut.xsteer.gp12) v(xdut.xsteer.gn12) v(xdut.xsteer.gp13) v(xdut.xsteer.gn13) v(xdut.xsteer.gp14) v(xdut.xsteer.gn14) v(xdut.xsteer.gp15) v(xdut.xsteer.gn15) v(xdut.xsteer.gp16) v(xdut.xsteer.gn16) v(xdut.xsteer.gp17) v(xdut.xsteer.gn17) v(xdut.xsteer.gp18) v(xdut.xsteer.gn18) )

* static levels at codes 0 and 255
op
wrdata steering_op0.txt $level_vectors
let supply = v(vdd)
alter vlaunch dc = $&supply
op
wrdata steering_op255.txt $level_vectors
alter vlaunch dc = 0

* full-scale steps
save $step_vectors
tran 0.01n 140n 0 0.05n
wrdata steering.txt $step_vectors
.endc
.end
