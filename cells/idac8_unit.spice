* idac8 unit current source

.subckt idac8_unit d vg vcas vdd

* source, W/L 2 for VSG near 0.5 V at 2.5 uA, 10.6 um2 of gate for 0.8 % sigma at ss_cold
XM1 s vg vdd vdd sg13_lv_pmos w=4.6u l=2.3u as=1.564p ad=1.564p ps=9.88u pd=9.88u

* cascode, wide for a saturation voltage near 0.1 V so c can reach 0.68 V at 1.08 V
XM2 d vcas s vdd sg13_lv_pmos w=6u l=0.4u as=2.04p ad=2.04p ps=12.68u pd=12.68u
.ends idac8_unit
