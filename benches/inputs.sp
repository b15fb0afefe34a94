* idac8 input levels of en and trim0 to trim5
* Each stage is a copy of the first stage that the pin drives, swept at DC from 0 V to vdd.
* The en inverter is the same in idac8_bias, idac8_core and idac8_ota. The logic takes en on
* RESET_B of two sg13g2_dfrbpq_1, whose first stage is a NAND with the flop's own node, copied
* here with that node high. A trim pin drives the two inverters of idac8_trim_bit.
vdd vdd 0 {vdd}

* pin at share x of vdd
vx x 0 0
bpin pin 0 v = v(x) * v(vdd)

* en inverter of the bias, core and OTA
XMEP en_inverter pin vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMEN en_inverter pin 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* en on RESET_B of the logic's flops
XP12 en_reset vdd vdd vdd sg13_lv_pmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XP13 en_reset pin vdd vdd sg13_lv_pmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XN12 en_reset vdd reset_stack 0 sg13_lv_nmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XN13 reset_stack pin 0 0 sg13_lv_nmos w=0.42u l=0.13u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u

* trim bit, high-threshold inverter to tb
XMIP trim_tb pin vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIN trim_tb pin 0 0 sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* trim bit, low-threshold inverter to tl
XMLP trim_tl pin vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMLN trim_tl pin 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
set wr_singlescale
set wr_vecnames
* vectors, named once and used by save and wrdata
set input_vectors = ( v(pin) v(vdd) v(en_inverter) v(en_reset) v(trim_tb) v(trim_tl) )
save $input_vectors
dc vx 0 1 0.001
wrdata inputs.txt $input_vectors
.endc
.end
