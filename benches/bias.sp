* idac8 bias loop stability
vdd vdd 0 {vdd}
ven en 0 {vdd}
vt5 trim5 0 {vdd}
vref vref_source 0 0.6
rref vref_source vref 1k

xbias vdd 0 en vref 0 0 0 0 0 trim5 bvo bvg iref ibias vcas vsw xy xy idac8_bias

* load iref and ibias with the core diodes
xdiode_iref iref iref 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdiode_ibias ibias ibias 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* break the loop between OTA output and PMOS gate
vi bvg bvo dc 0 ac 1
ii 0 bvo dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* print the operating point
op
let iref_ua = @n.xdiode_iref.nsg13_lv_nmos[ids]*1e6
let ibias_ua = @n.xdiode_ibias.nsg13_lv_nmos[ids]*1e6
let vcas_v = v(vcas)
let vsw_v = v(vsw)
let idd_ua = -i(vdd)*1e6
echo "iref_ua = $&iref_ua"
echo "ibias_ua = $&ibias_ua"
echo "vcas_v = $&vcas_v"
echo "vsw_v = $&vsw_v"
echo "idd_ua = $&idd_ua"

* inject voltage
* vectors, each list named once and used by save and wrdata
set voltages = ( v(bvo) v(bvg) )
set current = ( i(vi) )
save $voltages $current
ac dec 20 1 10G
wrdata bias_v.txt $voltages

* inject current
alter @vi[acmag] = 0
alter @ii[acmag] = 1
ac dec 20 1 10G
wrdata bias_i.txt $current
quit
.endc
.end
