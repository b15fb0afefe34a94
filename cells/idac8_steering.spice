* idac8 steering column

.subckt idac8_steering vdd vss vsw in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 in16 in17 in18 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 ioutp ioutn

* drivers
* Every slice has the segment's driver. A binary slice's gates carry its switch pair and a dummy
* pair that makes up the segment's 16 units, so every gp and gn has the same load and edge.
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
xdrv15 vdd vss vsw in15 gp15 gn15 idac8_driver weight=16
xdrv16 vdd vss vsw in16 gp16 gn16 idac8_driver weight=16
xdrv17 vdd vss vsw in17 gp17 gn17 idac8_driver weight=16
xdrv18 vdd vss vsw in18 gp18 gn18 idac8_driver weight=16

* switch pairs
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

* dummy pairs of the binary slices, drains on their own c so they carry no current
xdum15 c15 gp15 gn15 c15 c15 vdd idac8_switch weight=8
xdum16 c16 gp16 gn16 c16 c16 vdd idac8_switch weight=12
xdum17 c17 gp17 gn17 c17 c17 vdd idac8_switch weight=14
xdum18 c18 gp18 gn18 c18 c18 vdd idac8_switch weight=15
.ends idac8_steering
