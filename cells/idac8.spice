* idac8 top level

* Analog part: bias, core and steering column with wire loads. The loop nodes
* vgo/vg and bvo/bvg stay separate ports here so block benches can break them.
.subckt idac8_analog vdd vss en vref trim0 trim1 trim2 trim3 trim4 trim5 in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 in16 in17 in18 ioutp ioutn vgo vg bvo bvg

* bias
xbias vdd vss en vref trim0 trim1 trim2 trim3 trim4 trim5 bvo bvg iref ibias vcas vsw xy xy idac8_bias

* array, replica and loop
xcore vdd vss en vg vgo vcas iref ibias c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 idac8_core

* drivers and switches
xsteer vdd vss vsw in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 in16 in17 in18 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 ioutp ioutn idac8_steering

* wire loads
* Estimates for the wires between blocks, about 0.1 fF per um of minimum-width
* metal. The vg mesh, the vcas straps and the c lines inside the drawn core, and
* the gp and gn lines inside the steering column, come with their extracted netlists.
xwvgo vgo vss cparasitic c=5f
xwvcas vcas vss cparasitic c=50f
xwiref iref vss cparasitic c=20f
xwibias ibias vss cparasitic c=20f
xwvsw vsw vss cparasitic c=60f
xwbvo bvo vss cparasitic c=5f
xwbvg bvg vss cparasitic c=10f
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
