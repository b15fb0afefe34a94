* idac8 core array and monitoring loop
* Written by scripts/write_core.py, which holds the sizes and their reasons; edit it, not this file.

.subckt idac8_core vdd vss en vg vgo vcas iref ibias c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18

* enable inverter, logic only
XM1 enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM2 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* gate mesh to vdd while disabled, L=0.5u to keep its leakage low when off
XM3 vg en vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* local bias, a 1.25 uA copy of ibias
XM4 pcore ibias vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM5 pcore pcore vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reference sink, pulls iref out of dr
* lower devices 4u/12u for matching, cascodes 8u/2u
* Each cascode gate is driven by an NMOS amplifier (2u/4u on a 0.6 uA load) that holds its lower device's
* drain at one VGS, 0.22 to 0.34 V over the corners. The plain cascode on a diode bias left about 40 MOhm,
* and the full scale moved 0.05 % as dr followed the output at ff, 85 C and 1.08 V, where dr sits lowest.
* Both branches are regulated alike, so sa and sb stay equal.
XM6 ga pcore vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM7 ga sa vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM8 sa iref vss vss sg13_lv_nmos w=4u l=12u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM9 iref ga sa vss sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM20 gb pcore vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM21 gb sb vss vss sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM10 sb iref vss vss sg13_lv_nmos w=4u l=12u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM11 dr gb sb vss sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* sense resistor, 200 kOhm puts the dr pole near 10 MHz
XR1 dr c7 vss rppd w=0.5e-6 l=48e-6 b=7

* matched path from the tap to the inverting input
* The inverting input sees the tap through a copy of rs and of dr's loads, so a tap step reaches both
* OTA inputs with the same delay and only the replica's current error is differential.
XR2 ri c7 vss rppd w=0.5e-6 l=48e-6 b=7
XM19 ri vss ri vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XUD ri vdd vdd vdd idac8_unit

* loop amplifier
XOTA vdd vss dr ri vgo ibias en idac8_ota

* start-up
* Sinks up to 5 uA from vg while the tap is below about 0.4 V. It must stay off dr, where 5 nA moves full scale by half an LSB.
* The pull-down is a PMOS so that its gate sits at vdd, above vg, once started. An NMOS with 0 V on its gate leaks up to a few nA at 85 C.
XM12 kick pcore vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM13 kick c7 vss vss sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM14 kick enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM15 kickb kick vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM16 kickb kick vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM17 pull kickb vg vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM18 pull ibias vss vss sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* segment loads, same gates as XOTA.XM7 and XM13 on c7
XMA0 vdd c0 vdd vss sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMB0 vss c0 vss vss sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA1 vdd c1 vdd vss sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMB1 vss c1 vss vss sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA2 vdd c2 vdd vss sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMB2 vss c2 vss vss sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA3 vdd c3 vdd vss sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMB3 vss c3 vss vss sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA4 vdd c4 vdd vss sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMB4 vss c4 vss vss sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA5 vdd c5 vdd vss sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMB5 vss c5 vss vss sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA6 vdd c6 vdd vss sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMB6 vss c6 vss vss sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA7 vdd c7 vdd vss sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMA8 vdd c8 vdd vss sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMB8 vss c8 vss vss sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA9 vdd c9 vdd vss sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMB9 vss c9 vss vss sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA10 vdd c10 vdd vss sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMB10 vss c10 vss vss sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA11 vdd c11 vdd vss sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMB11 vss c11 vss vss sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA12 vdd c12 vdd vss sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMB12 vss c12 vss vss sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA13 vdd c13 vdd vss sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMB13 vss c13 vss vss sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA14 vdd c14 vdd vss sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMB14 vss c14 vss vss sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA15 vdd c15 vdd vss sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMB15 vss c15 vss vss sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA16 vdd c16 vdd vss sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMB16 vss c16 vss vss sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA17 vdd c17 vdd vss sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMB17 vss c17 vss vss sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA18 vdd c18 vdd vss sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMB18 vss c18 vss vss sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* replica
XUR dr vg vcas vdd idac8_unit

* segment 0, 16 units
XU0_0 c0 vg vcas vdd idac8_unit
XU0_1 c0 vg vcas vdd idac8_unit
XU0_2 c0 vg vcas vdd idac8_unit
XU0_3 c0 vg vcas vdd idac8_unit
XU0_4 c0 vg vcas vdd idac8_unit
XU0_5 c0 vg vcas vdd idac8_unit
XU0_6 c0 vg vcas vdd idac8_unit
XU0_7 c0 vg vcas vdd idac8_unit
XU0_8 c0 vg vcas vdd idac8_unit
XU0_9 c0 vg vcas vdd idac8_unit
XU0_10 c0 vg vcas vdd idac8_unit
XU0_11 c0 vg vcas vdd idac8_unit
XU0_12 c0 vg vcas vdd idac8_unit
XU0_13 c0 vg vcas vdd idac8_unit
XU0_14 c0 vg vcas vdd idac8_unit
XU0_15 c0 vg vcas vdd idac8_unit

* segment 1, 16 units
XU1_0 c1 vg vcas vdd idac8_unit
XU1_1 c1 vg vcas vdd idac8_unit
XU1_2 c1 vg vcas vdd idac8_unit
XU1_3 c1 vg vcas vdd idac8_unit
XU1_4 c1 vg vcas vdd idac8_unit
XU1_5 c1 vg vcas vdd idac8_unit
XU1_6 c1 vg vcas vdd idac8_unit
XU1_7 c1 vg vcas vdd idac8_unit
XU1_8 c1 vg vcas vdd idac8_unit
XU1_9 c1 vg vcas vdd idac8_unit
XU1_10 c1 vg vcas vdd idac8_unit
XU1_11 c1 vg vcas vdd idac8_unit
XU1_12 c1 vg vcas vdd idac8_unit
XU1_13 c1 vg vcas vdd idac8_unit
XU1_14 c1 vg vcas vdd idac8_unit
XU1_15 c1 vg vcas vdd idac8_unit

* segment 2, 16 units
XU2_0 c2 vg vcas vdd idac8_unit
XU2_1 c2 vg vcas vdd idac8_unit
XU2_2 c2 vg vcas vdd idac8_unit
XU2_3 c2 vg vcas vdd idac8_unit
XU2_4 c2 vg vcas vdd idac8_unit
XU2_5 c2 vg vcas vdd idac8_unit
XU2_6 c2 vg vcas vdd idac8_unit
XU2_7 c2 vg vcas vdd idac8_unit
XU2_8 c2 vg vcas vdd idac8_unit
XU2_9 c2 vg vcas vdd idac8_unit
XU2_10 c2 vg vcas vdd idac8_unit
XU2_11 c2 vg vcas vdd idac8_unit
XU2_12 c2 vg vcas vdd idac8_unit
XU2_13 c2 vg vcas vdd idac8_unit
XU2_14 c2 vg vcas vdd idac8_unit
XU2_15 c2 vg vcas vdd idac8_unit

* segment 3, 16 units
XU3_0 c3 vg vcas vdd idac8_unit
XU3_1 c3 vg vcas vdd idac8_unit
XU3_2 c3 vg vcas vdd idac8_unit
XU3_3 c3 vg vcas vdd idac8_unit
XU3_4 c3 vg vcas vdd idac8_unit
XU3_5 c3 vg vcas vdd idac8_unit
XU3_6 c3 vg vcas vdd idac8_unit
XU3_7 c3 vg vcas vdd idac8_unit
XU3_8 c3 vg vcas vdd idac8_unit
XU3_9 c3 vg vcas vdd idac8_unit
XU3_10 c3 vg vcas vdd idac8_unit
XU3_11 c3 vg vcas vdd idac8_unit
XU3_12 c3 vg vcas vdd idac8_unit
XU3_13 c3 vg vcas vdd idac8_unit
XU3_14 c3 vg vcas vdd idac8_unit
XU3_15 c3 vg vcas vdd idac8_unit

* segment 4, 16 units
XU4_0 c4 vg vcas vdd idac8_unit
XU4_1 c4 vg vcas vdd idac8_unit
XU4_2 c4 vg vcas vdd idac8_unit
XU4_3 c4 vg vcas vdd idac8_unit
XU4_4 c4 vg vcas vdd idac8_unit
XU4_5 c4 vg vcas vdd idac8_unit
XU4_6 c4 vg vcas vdd idac8_unit
XU4_7 c4 vg vcas vdd idac8_unit
XU4_8 c4 vg vcas vdd idac8_unit
XU4_9 c4 vg vcas vdd idac8_unit
XU4_10 c4 vg vcas vdd idac8_unit
XU4_11 c4 vg vcas vdd idac8_unit
XU4_12 c4 vg vcas vdd idac8_unit
XU4_13 c4 vg vcas vdd idac8_unit
XU4_14 c4 vg vcas vdd idac8_unit
XU4_15 c4 vg vcas vdd idac8_unit

* segment 5, 16 units
XU5_0 c5 vg vcas vdd idac8_unit
XU5_1 c5 vg vcas vdd idac8_unit
XU5_2 c5 vg vcas vdd idac8_unit
XU5_3 c5 vg vcas vdd idac8_unit
XU5_4 c5 vg vcas vdd idac8_unit
XU5_5 c5 vg vcas vdd idac8_unit
XU5_6 c5 vg vcas vdd idac8_unit
XU5_7 c5 vg vcas vdd idac8_unit
XU5_8 c5 vg vcas vdd idac8_unit
XU5_9 c5 vg vcas vdd idac8_unit
XU5_10 c5 vg vcas vdd idac8_unit
XU5_11 c5 vg vcas vdd idac8_unit
XU5_12 c5 vg vcas vdd idac8_unit
XU5_13 c5 vg vcas vdd idac8_unit
XU5_14 c5 vg vcas vdd idac8_unit
XU5_15 c5 vg vcas vdd idac8_unit

* segment 6, 16 units
XU6_0 c6 vg vcas vdd idac8_unit
XU6_1 c6 vg vcas vdd idac8_unit
XU6_2 c6 vg vcas vdd idac8_unit
XU6_3 c6 vg vcas vdd idac8_unit
XU6_4 c6 vg vcas vdd idac8_unit
XU6_5 c6 vg vcas vdd idac8_unit
XU6_6 c6 vg vcas vdd idac8_unit
XU6_7 c6 vg vcas vdd idac8_unit
XU6_8 c6 vg vcas vdd idac8_unit
XU6_9 c6 vg vcas vdd idac8_unit
XU6_10 c6 vg vcas vdd idac8_unit
XU6_11 c6 vg vcas vdd idac8_unit
XU6_12 c6 vg vcas vdd idac8_unit
XU6_13 c6 vg vcas vdd idac8_unit
XU6_14 c6 vg vcas vdd idac8_unit
XU6_15 c6 vg vcas vdd idac8_unit

* segment 7, 16 units
XU7_0 c7 vg vcas vdd idac8_unit
XU7_1 c7 vg vcas vdd idac8_unit
XU7_2 c7 vg vcas vdd idac8_unit
XU7_3 c7 vg vcas vdd idac8_unit
XU7_4 c7 vg vcas vdd idac8_unit
XU7_5 c7 vg vcas vdd idac8_unit
XU7_6 c7 vg vcas vdd idac8_unit
XU7_7 c7 vg vcas vdd idac8_unit
XU7_8 c7 vg vcas vdd idac8_unit
XU7_9 c7 vg vcas vdd idac8_unit
XU7_10 c7 vg vcas vdd idac8_unit
XU7_11 c7 vg vcas vdd idac8_unit
XU7_12 c7 vg vcas vdd idac8_unit
XU7_13 c7 vg vcas vdd idac8_unit
XU7_14 c7 vg vcas vdd idac8_unit
XU7_15 c7 vg vcas vdd idac8_unit

* segment 8, 16 units
XU8_0 c8 vg vcas vdd idac8_unit
XU8_1 c8 vg vcas vdd idac8_unit
XU8_2 c8 vg vcas vdd idac8_unit
XU8_3 c8 vg vcas vdd idac8_unit
XU8_4 c8 vg vcas vdd idac8_unit
XU8_5 c8 vg vcas vdd idac8_unit
XU8_6 c8 vg vcas vdd idac8_unit
XU8_7 c8 vg vcas vdd idac8_unit
XU8_8 c8 vg vcas vdd idac8_unit
XU8_9 c8 vg vcas vdd idac8_unit
XU8_10 c8 vg vcas vdd idac8_unit
XU8_11 c8 vg vcas vdd idac8_unit
XU8_12 c8 vg vcas vdd idac8_unit
XU8_13 c8 vg vcas vdd idac8_unit
XU8_14 c8 vg vcas vdd idac8_unit
XU8_15 c8 vg vcas vdd idac8_unit

* segment 9, 16 units
XU9_0 c9 vg vcas vdd idac8_unit
XU9_1 c9 vg vcas vdd idac8_unit
XU9_2 c9 vg vcas vdd idac8_unit
XU9_3 c9 vg vcas vdd idac8_unit
XU9_4 c9 vg vcas vdd idac8_unit
XU9_5 c9 vg vcas vdd idac8_unit
XU9_6 c9 vg vcas vdd idac8_unit
XU9_7 c9 vg vcas vdd idac8_unit
XU9_8 c9 vg vcas vdd idac8_unit
XU9_9 c9 vg vcas vdd idac8_unit
XU9_10 c9 vg vcas vdd idac8_unit
XU9_11 c9 vg vcas vdd idac8_unit
XU9_12 c9 vg vcas vdd idac8_unit
XU9_13 c9 vg vcas vdd idac8_unit
XU9_14 c9 vg vcas vdd idac8_unit
XU9_15 c9 vg vcas vdd idac8_unit

* segment 10, 16 units
XU10_0 c10 vg vcas vdd idac8_unit
XU10_1 c10 vg vcas vdd idac8_unit
XU10_2 c10 vg vcas vdd idac8_unit
XU10_3 c10 vg vcas vdd idac8_unit
XU10_4 c10 vg vcas vdd idac8_unit
XU10_5 c10 vg vcas vdd idac8_unit
XU10_6 c10 vg vcas vdd idac8_unit
XU10_7 c10 vg vcas vdd idac8_unit
XU10_8 c10 vg vcas vdd idac8_unit
XU10_9 c10 vg vcas vdd idac8_unit
XU10_10 c10 vg vcas vdd idac8_unit
XU10_11 c10 vg vcas vdd idac8_unit
XU10_12 c10 vg vcas vdd idac8_unit
XU10_13 c10 vg vcas vdd idac8_unit
XU10_14 c10 vg vcas vdd idac8_unit
XU10_15 c10 vg vcas vdd idac8_unit

* segment 11, 16 units
XU11_0 c11 vg vcas vdd idac8_unit
XU11_1 c11 vg vcas vdd idac8_unit
XU11_2 c11 vg vcas vdd idac8_unit
XU11_3 c11 vg vcas vdd idac8_unit
XU11_4 c11 vg vcas vdd idac8_unit
XU11_5 c11 vg vcas vdd idac8_unit
XU11_6 c11 vg vcas vdd idac8_unit
XU11_7 c11 vg vcas vdd idac8_unit
XU11_8 c11 vg vcas vdd idac8_unit
XU11_9 c11 vg vcas vdd idac8_unit
XU11_10 c11 vg vcas vdd idac8_unit
XU11_11 c11 vg vcas vdd idac8_unit
XU11_12 c11 vg vcas vdd idac8_unit
XU11_13 c11 vg vcas vdd idac8_unit
XU11_14 c11 vg vcas vdd idac8_unit
XU11_15 c11 vg vcas vdd idac8_unit

* segment 12, 16 units
XU12_0 c12 vg vcas vdd idac8_unit
XU12_1 c12 vg vcas vdd idac8_unit
XU12_2 c12 vg vcas vdd idac8_unit
XU12_3 c12 vg vcas vdd idac8_unit
XU12_4 c12 vg vcas vdd idac8_unit
XU12_5 c12 vg vcas vdd idac8_unit
XU12_6 c12 vg vcas vdd idac8_unit
XU12_7 c12 vg vcas vdd idac8_unit
XU12_8 c12 vg vcas vdd idac8_unit
XU12_9 c12 vg vcas vdd idac8_unit
XU12_10 c12 vg vcas vdd idac8_unit
XU12_11 c12 vg vcas vdd idac8_unit
XU12_12 c12 vg vcas vdd idac8_unit
XU12_13 c12 vg vcas vdd idac8_unit
XU12_14 c12 vg vcas vdd idac8_unit
XU12_15 c12 vg vcas vdd idac8_unit

* segment 13, 16 units
XU13_0 c13 vg vcas vdd idac8_unit
XU13_1 c13 vg vcas vdd idac8_unit
XU13_2 c13 vg vcas vdd idac8_unit
XU13_3 c13 vg vcas vdd idac8_unit
XU13_4 c13 vg vcas vdd idac8_unit
XU13_5 c13 vg vcas vdd idac8_unit
XU13_6 c13 vg vcas vdd idac8_unit
XU13_7 c13 vg vcas vdd idac8_unit
XU13_8 c13 vg vcas vdd idac8_unit
XU13_9 c13 vg vcas vdd idac8_unit
XU13_10 c13 vg vcas vdd idac8_unit
XU13_11 c13 vg vcas vdd idac8_unit
XU13_12 c13 vg vcas vdd idac8_unit
XU13_13 c13 vg vcas vdd idac8_unit
XU13_14 c13 vg vcas vdd idac8_unit
XU13_15 c13 vg vcas vdd idac8_unit

* segment 14, 16 units
XU14_0 c14 vg vcas vdd idac8_unit
XU14_1 c14 vg vcas vdd idac8_unit
XU14_2 c14 vg vcas vdd idac8_unit
XU14_3 c14 vg vcas vdd idac8_unit
XU14_4 c14 vg vcas vdd idac8_unit
XU14_5 c14 vg vcas vdd idac8_unit
XU14_6 c14 vg vcas vdd idac8_unit
XU14_7 c14 vg vcas vdd idac8_unit
XU14_8 c14 vg vcas vdd idac8_unit
XU14_9 c14 vg vcas vdd idac8_unit
XU14_10 c14 vg vcas vdd idac8_unit
XU14_11 c14 vg vcas vdd idac8_unit
XU14_12 c14 vg vcas vdd idac8_unit
XU14_13 c14 vg vcas vdd idac8_unit
XU14_14 c14 vg vcas vdd idac8_unit
XU14_15 c14 vg vcas vdd idac8_unit

* segment 15, 8 units
XU15_0 c15 vg vcas vdd idac8_unit
XU15_1 c15 vg vcas vdd idac8_unit
XU15_2 c15 vg vcas vdd idac8_unit
XU15_3 c15 vg vcas vdd idac8_unit
XU15_4 c15 vg vcas vdd idac8_unit
XU15_5 c15 vg vcas vdd idac8_unit
XU15_6 c15 vg vcas vdd idac8_unit
XU15_7 c15 vg vcas vdd idac8_unit

* segment 16, 4 units
XU16_0 c16 vg vcas vdd idac8_unit
XU16_1 c16 vg vcas vdd idac8_unit
XU16_2 c16 vg vcas vdd idac8_unit
XU16_3 c16 vg vcas vdd idac8_unit

* segment 17, 2 units
XU17_0 c17 vg vcas vdd idac8_unit
XU17_1 c17 vg vcas vdd idac8_unit

* segment 18, 1 unit
XU18_0 c18 vg vcas vdd idac8_unit
.ends idac8_core
