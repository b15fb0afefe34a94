* idac8 switch driver

.subckt idac8_driver vdd vss vsw in gp gn weight=16
* Every device has one finger per unit of weight, so gp and gn keep the same edges in every segment.
.param ldiff={0.34u+(weight-1)*0.19u} nside={(weight+1)/2}

* true and complement
XM1 inb in vss vss sg13_lv_nmos w={weight*0.15u} l=0.13u ng={weight} as={0.15u*ldiff} ad={0.15u*ldiff} ps={2*(0.15u*nside+ldiff)} pd={2*(0.15u*nside+ldiff)} ; minimum, keeps the load on the register small
XM2 inb in vdd vdd sg13_lv_pmos w={weight*0.45u} l=0.13u ng={weight} as={0.45u*ldiff} ad={0.45u*ldiff} ps={2*(0.45u*nside+ldiff)} pd={2*(0.45u*nside+ldiff)} ; 3x NMOS balances rising and falling codes within 5 ps at tt
XM3 pos inb vss vss sg13_lv_nmos w={weight*0.15u} l=0.13u ng={weight} as={0.15u*ldiff} ad={0.15u*ldiff} ps={2*(0.15u*nside+ldiff)} pd={2*(0.15u*nside+ldiff)} ; minimum
XM4 pos inb vdd vdd sg13_lv_pmos w={weight*0.3u} l=0.13u ng={weight} as={0.3u*ldiff} ad={0.3u*ldiff} ps={2*(0.3u*nside+ldiff)} pd={2*(0.3u*nside+ldiff)} ; 2x NMOS for equal edges
* The complement goes through an always-on transmission gate, so it arrives with the second inverter of the true side.
XM5 neg vdd inb vss sg13_lv_nmos w={weight*0.15u} l=0.13u ng={weight} as={0.15u*ldiff} ad={0.15u*ldiff} ps={2*(0.15u*nside+ldiff)} pd={2*(0.15u*nside+ldiff)} ; same size as XM3
XM6 neg vss inb vdd sg13_lv_pmos w={weight*0.3u} l=0.13u ng={weight} as={0.3u*ldiff} ad={0.3u*ldiff} ps={2*(0.3u*nside+ldiff)} pd={2*(0.3u*nside+ldiff)} ; same size as XM4

* delayed copies
XM7 pos_mid pos vss vss sg13_lv_nmos w={weight*0.15u} l=0.3u ng={weight} as={0.15u*ldiff} ad={0.15u*ldiff} ps={2*(0.15u*nside+ldiff)} pd={2*(0.15u*nside+ldiff)} ; L 0.3 um sets the hold time
XM8 pos_mid pos vdd vdd sg13_lv_pmos w={weight*0.3u} l=0.3u ng={weight} as={0.3u*ldiff} ad={0.3u*ldiff} ps={2*(0.3u*nside+ldiff)} pd={2*(0.3u*nside+ldiff)} ; L 0.3 um sets the hold time
XM9 pos_late pos_mid vss vss sg13_lv_nmos w={weight*0.15u} l=0.3u ng={weight} as={0.15u*ldiff} ad={0.15u*ldiff} ps={2*(0.15u*nside+ldiff)} pd={2*(0.15u*nside+ldiff)} ; L 0.3 um sets the hold time
XM10 pos_late pos_mid vdd vdd sg13_lv_pmos w={weight*0.3u} l=0.3u ng={weight} as={0.3u*ldiff} ad={0.3u*ldiff} ps={2*(0.3u*nside+ldiff)} pd={2*(0.3u*nside+ldiff)} ; L 0.3 um sets the hold time
XM11 neg_mid neg vss vss sg13_lv_nmos w={weight*0.15u} l=0.3u ng={weight} as={0.15u*ldiff} ad={0.15u*ldiff} ps={2*(0.15u*nside+ldiff)} pd={2*(0.15u*nside+ldiff)} ; L 0.3 um sets the hold time
XM12 neg_mid neg vdd vdd sg13_lv_pmos w={weight*0.3u} l=0.3u ng={weight} as={0.3u*ldiff} ad={0.3u*ldiff} ps={2*(0.3u*nside+ldiff)} pd={2*(0.3u*nside+ldiff)} ; L 0.3 um sets the hold time
XM13 neg_late neg_mid vss vss sg13_lv_nmos w={weight*0.15u} l=0.3u ng={weight} as={0.15u*ldiff} ad={0.15u*ldiff} ps={2*(0.15u*nside+ldiff)} pd={2*(0.15u*nside+ldiff)} ; L 0.3 um sets the hold time
XM14 neg_late neg_mid vdd vdd sg13_lv_pmos w={weight*0.3u} l=0.3u ng={weight} as={0.3u*ldiff} ad={0.3u*ldiff} ps={2*(0.3u*nside+ldiff)} pd={2*(0.3u*nside+ldiff)} ; L 0.3 um sets the hold time

* Hold each gate at vss until the other gate is down.
* Each NAND switches on with the prompt phase and releases with the late one. A released gate that floats
* while the other gate falls is pulled below vss through c, which doubles the dip of c.
XM15 hold_n pos vdd vdd sg13_lv_pmos w={weight*0.3u} l=0.13u ng={weight} as={0.3u*ldiff} ad={0.3u*ldiff} ps={2*(0.3u*nside+ldiff)} pd={2*(0.3u*nside+ldiff)} ; fast rise, starts the turn-on of gn
XM16 hold_n pos_late vdd vdd sg13_lv_pmos w={weight*0.3u} l=0.13u ng={weight} as={0.3u*ldiff} ad={0.3u*ldiff} ps={2*(0.3u*nside+ldiff)} pd={2*(0.3u*nside+ldiff)} ; same size as XM15
XM17 hold_n pos_late stack_n vss sg13_lv_nmos w={weight*0.3u} l=0.13u ng={weight} as={0.3u*ldiff} ad={0.3u*ldiff} ps={2*(0.3u*nside+ldiff)} pd={2*(0.3u*nside+ldiff)} ; 2x minimum for the series pair
XM18 stack_n pos vss vss sg13_lv_nmos w={weight*0.3u} l=0.13u ng={weight} as={0.3u*ldiff} ad={0.3u*ldiff} ps={2*(0.3u*nside+ldiff)} pd={2*(0.3u*nside+ldiff)} ; 2x minimum for the series pair
XM19 hold_p neg vdd vdd sg13_lv_pmos w={weight*0.3u} l=0.13u ng={weight} as={0.3u*ldiff} ad={0.3u*ldiff} ps={2*(0.3u*nside+ldiff)} pd={2*(0.3u*nside+ldiff)} ; fast rise, starts the turn-on of gp
XM20 hold_p neg_late vdd vdd sg13_lv_pmos w={weight*0.3u} l=0.13u ng={weight} as={0.3u*ldiff} ad={0.3u*ldiff} ps={2*(0.3u*nside+ldiff)} pd={2*(0.3u*nside+ldiff)} ; same size as XM19
XM21 hold_p neg_late stack_p vss sg13_lv_nmos w={weight*0.3u} l=0.13u ng={weight} as={0.3u*ldiff} ad={0.3u*ldiff} ps={2*(0.3u*nside+ldiff)} pd={2*(0.3u*nside+ldiff)} ; 2x minimum for the series pair
XM22 stack_p neg vss vss sg13_lv_nmos w={weight*0.3u} l=0.13u ng={weight} as={0.3u*ldiff} ad={0.3u*ldiff} ps={2*(0.3u*nside+ldiff)} pd={2*(0.3u*nside+ldiff)} ; 2x minimum for the series pair

* gn output
XM23 gn hold_n vss vss sg13_lv_nmos w={weight*0.3u} l=0.13u ng={weight} as={0.3u*ldiff} ad={0.3u*ldiff} ps={2*(0.3u*nside+ldiff)} pd={2*(0.3u*nside+ldiff)} ; 40 ps fall at tt, holds gn within 70 mV of vss against c
XM24 pull_n hold_n vsw vsw sg13_lv_pmos w={weight*1u} l=0.13u ng={weight} as={1u*ldiff} ad={1u*ldiff} ps={2*(1u*nside+ldiff)} pd={2*(1u*nside+ldiff)} ; only 0.7 V of drive, bulk at vsw for a lower VT
* This pull-up conducts only once gp is near vss, so the switch on gn breaks after the one on gp has made.
XM25 gn gp pull_n vsw sg13_lv_pmos w={weight*1u} l=0.13u ng={weight} as={1u*ldiff} ad={1u*ldiff} ps={2*(1u*nside+ldiff)} pd={2*(1u*nside+ldiff)} ; 170 ps rise at tt, 350 ps at ss_cold

* gp output
XM26 gp hold_p vss vss sg13_lv_nmos w={weight*0.3u} l=0.13u ng={weight} as={0.3u*ldiff} ad={0.3u*ldiff} ps={2*(0.3u*nside+ldiff)} pd={2*(0.3u*nside+ldiff)} ; as XM23
XM27 pull_p hold_p vsw vsw sg13_lv_pmos w={weight*1u} l=0.13u ng={weight} as={1u*ldiff} ad={1u*ldiff} ps={2*(1u*nside+ldiff)} pd={2*(1u*nside+ldiff)} ; as XM24
XM28 gp gn pull_p vsw sg13_lv_pmos w={weight*1u} l=0.13u ng={weight} as={1u*ldiff} ad={1u*ldiff} ps={2*(1u*nside+ldiff)} pd={2*(1u*nside+ldiff)} ; as XM25
.ends idac8_driver
