* idac8 segment switch

.subckt idac8_switch c gp gn outp outn vdd weight=16
* The bulk is tied to c, not vdd, which puts c about 65 mV lower (0.58 V at ss_cold and 0.32 V out) and leaves
* the units their headroom. The vdd port is therefore not connected inside the cell.
* Keep one finger per unit: the kit's model goes wrong on single fingers much wider than 10 um.
.param ldiff={0.34u+(weight-1)*0.19u} nside={(weight+1)/2}

XMP outp gp c c sg13_lv_pmos w={weight*1u} l=0.2u ng={weight} as={1u*ldiff} ad={1u*ldiff} ps={2*(1u*nside+ldiff)} pd={2*(1u*nside+ldiff)} ; 1 um finger per unit gives 2.5 uA/um in every segment, L 0.2 um holds c within 12 mV from 0 to 0.32 V out
XMN outn gn c c sg13_lv_pmos w={weight*1u} l=0.2u ng={weight} as={1u*ldiff} ad={1u*ldiff} ps={2*(1u*nside+ldiff)} pd={2*(1u*nside+ldiff)} ; same as XMP
.ends idac8_switch
