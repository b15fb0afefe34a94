* idac8 top level

* Analog part: bias, core, drivers and switches with wire loads. The loop nodes
* vgo/vg and bvo/bvg stay separate ports here so block benches can break them.
.subckt idac8_analog vdd vss en vref trim0 trim1 trim2 trim3 trim4 trim5 in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 in16 in17 in18 ioutp ioutn vgo vg bvo bvg

* bias
xbias vdd vss en vref trim0 trim1 trim2 trim3 trim4 trim5 bvo bvg iref ibias vcas vsw xy xy idac8_bias

* array, replica and loop
xcore vdd vss en vg vgo vcas iref ibias c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 idac8_core

* drivers
xdrv0 vdd vss vsw in0 gp0 gn0 idac8_driver weight=16
xdrv1 vdd vss vsw in1 gp1 gn1 idac8_driver weight=16
xdrv2 vdd vss vsw in2 gp2 gn2 idac8_driver weight=16
xdrv3 vdd vss vsw in3 gp3 gn3 idac8_driver weight=16
xdrv4 vdd vss vsw in4 gp4 gn4 idac8_driver weight=16
xdrv5 vdd vss vsw in5 gp5 gn5 idac8_driver weight=16
xdrv6 vdd vss vsw in6 gp6 gn6 idac8_driver weight=16
xdrv7 vdd vss vsw in7 gp7 gn7 idac8_driver weight=16
xdrv8 vdd vss vsw in8 gp8 gn8 idac8_driver weight=16
xdrv9 vdd vss vsw in9 gp9 gn9 idac8_driver weight=16
xdrv10 vdd vss vsw in10 gp10 gn10 idac8_driver weight=16
xdrv11 vdd vss vsw in11 gp11 gn11 idac8_driver weight=16
xdrv12 vdd vss vsw in12 gp12 gn12 idac8_driver weight=16
xdrv13 vdd vss vsw in13 gp13 gn13 idac8_driver weight=16
xdrv14 vdd vss vsw in14 gp14 gn14 idac8_driver weight=16
xdrv15 vdd vss vsw in15 gp15 gn15 idac8_driver weight=8
xdrv16 vdd vss vsw in16 gp16 gn16 idac8_driver weight=4
xdrv17 vdd vss vsw in17 gp17 gn17 idac8_driver weight=2
xdrv18 vdd vss vsw in18 gp18 gn18 idac8_driver weight=1

* switches
xsw0 c0 gp0 gn0 ioutp ioutn vdd idac8_switch weight=16
xsw1 c1 gp1 gn1 ioutp ioutn vdd idac8_switch weight=16
xsw2 c2 gp2 gn2 ioutp ioutn vdd idac8_switch weight=16
xsw3 c3 gp3 gn3 ioutp ioutn vdd idac8_switch weight=16
xsw4 c4 gp4 gn4 ioutp ioutn vdd idac8_switch weight=16
xsw5 c5 gp5 gn5 ioutp ioutn vdd idac8_switch weight=16
xsw6 c6 gp6 gn6 ioutp ioutn vdd idac8_switch weight=16
xsw7 c7 gp7 gn7 ioutp ioutn vdd idac8_switch weight=16
xsw8 c8 gp8 gn8 ioutp ioutn vdd idac8_switch weight=16
xsw9 c9 gp9 gn9 ioutp ioutn vdd idac8_switch weight=16
xsw10 c10 gp10 gn10 ioutp ioutn vdd idac8_switch weight=16
xsw11 c11 gp11 gn11 ioutp ioutn vdd idac8_switch weight=16
xsw12 c12 gp12 gn12 ioutp ioutn vdd idac8_switch weight=16
xsw13 c13 gp13 gn13 ioutp ioutn vdd idac8_switch weight=16
xsw14 c14 gp14 gn14 ioutp ioutn vdd idac8_switch weight=16
xsw15 c15 gp15 gn15 ioutp ioutn vdd idac8_switch weight=8
xsw16 c16 gp16 gn16 ioutp ioutn vdd idac8_switch weight=4
xsw17 c17 gp17 gn17 ioutp ioutn vdd idac8_switch weight=2
xsw18 c18 gp18 gn18 ioutp ioutn vdd idac8_switch weight=1

* wire loads
* Estimates for the wires between blocks, about 0.1 fF per um of minimum-width
* metal. The vg mesh, the vcas straps and the c lines inside the drawn core come
* with its extracted netlist.
xwvgo vgo vss cparasitic c=5f
xwvcas vcas vss cparasitic c=50f
xwiref iref vss cparasitic c=20f
xwibias ibias vss cparasitic c=20f
xwvsw vsw vss cparasitic c=60f
xwbvo bvo vss cparasitic c=5f
xwbvg bvg vss cparasitic c=10f
xwgp0 gp0 vss cparasitic c=5f
xwgn0 gn0 vss cparasitic c=5f
xwgp1 gp1 vss cparasitic c=5f
xwgn1 gn1 vss cparasitic c=5f
xwgp2 gp2 vss cparasitic c=5f
xwgn2 gn2 vss cparasitic c=5f
xwgp3 gp3 vss cparasitic c=5f
xwgn3 gn3 vss cparasitic c=5f
xwgp4 gp4 vss cparasitic c=5f
xwgn4 gn4 vss cparasitic c=5f
xwgp5 gp5 vss cparasitic c=5f
xwgn5 gn5 vss cparasitic c=5f
xwgp6 gp6 vss cparasitic c=5f
xwgn6 gn6 vss cparasitic c=5f
xwgp7 gp7 vss cparasitic c=5f
xwgn7 gn7 vss cparasitic c=5f
xwgp8 gp8 vss cparasitic c=5f
xwgn8 gn8 vss cparasitic c=5f
xwgp9 gp9 vss cparasitic c=5f
xwgn9 gn9 vss cparasitic c=5f
xwgp10 gp10 vss cparasitic c=5f
xwgn10 gn10 vss cparasitic c=5f
xwgp11 gp11 vss cparasitic c=5f
xwgn11 gn11 vss cparasitic c=5f
xwgp12 gp12 vss cparasitic c=5f
xwgn12 gn12 vss cparasitic c=5f
xwgp13 gp13 vss cparasitic c=5f
xwgn13 gn13 vss cparasitic c=5f
xwgp14 gp14 vss cparasitic c=5f
xwgn14 gn14 vss cparasitic c=5f
xwgp15 gp15 vss cparasitic c=5f
xwgn15 gn15 vss cparasitic c=5f
xwgp16 gp16 vss cparasitic c=5f
xwgn16 gn16 vss cparasitic c=5f
xwgp17 gp17 vss cparasitic c=5f
xwgn17 gn17 vss cparasitic c=5f
xwgp18 gp18 vss cparasitic c=5f
xwgn18 gn18 vss cparasitic c=5f
xwin0 in0 vss cparasitic c=10f
xwin1 in1 vss cparasitic c=10f
xwin2 in2 vss cparasitic c=10f
xwin3 in3 vss cparasitic c=10f
xwin4 in4 vss cparasitic c=10f
xwin5 in5 vss cparasitic c=10f
xwin6 in6 vss cparasitic c=10f
xwin7 in7 vss cparasitic c=10f
xwin8 in8 vss cparasitic c=10f
xwin9 in9 vss cparasitic c=10f
xwin10 in10 vss cparasitic c=10f
xwin11 in11 vss cparasitic c=10f
xwin12 in12 vss cparasitic c=10f
xwin13 in13 vss cparasitic c=10f
xwin14 in14 vss cparasitic c=10f
xwin15 in15 vss cparasitic c=10f
xwin16 in16 vss cparasitic c=10f
xwin17 in17 vss cparasitic c=10f
xwin18 in18 vss cparasitic c=10f
xwoutp ioutp vss cparasitic c=100f
xwoutn ioutn vss cparasitic c=100f
.ends idac8_analog

* Macro: logic and analog part, with both loops closed
.subckt idac8 vdd vss vddd vssd d0 d1 d2 d3 d4 d5 d6 d7 clk en vref trim0 trim1 trim2 trim3 trim4 trim5 ioutp ioutn
xlogic vddd vssd clk en d0 d1 d2 d3 d4 d5 d6 d7 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 idac8_logic
xanalog vdd vss en vref trim0 trim1 trim2 trim3 trim4 trim5 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b3 b2 b1 b0 ioutp ioutn vg vg bv bv idac8_analog
.ends idac8
