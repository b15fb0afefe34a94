* idac8 vsw regulator loop stability
vdd vdd 0 {vdd}
ven en 0 {vdd}
vt5 trim5 0 {vdd}
vref vref_source 0 0.6
rref vref_source vref 1k

xbias vdd 0 en vref 0 0 0 0 0 trim5 bv bv iref ibias vcas vsw xy xg idac8_bias

* load iref and ibias with the core diodes
xdiode_iref iref iref 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdiode_ibias ibias ibias 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* load vsw with the 19 drivers at code 255
* Every segment holds one switch gate at vsw whatever the code, so the code only sets which side it is.
xdrv0 vdd 0 vsw vdd gp0 gn0 idac8_driver weight=16
xdrv1 vdd 0 vsw vdd gp1 gn1 idac8_driver weight=16
xdrv2 vdd 0 vsw vdd gp2 gn2 idac8_driver weight=16
xdrv3 vdd 0 vsw vdd gp3 gn3 idac8_driver weight=16
xdrv4 vdd 0 vsw vdd gp4 gn4 idac8_driver weight=16
xdrv5 vdd 0 vsw vdd gp5 gn5 idac8_driver weight=16
xdrv6 vdd 0 vsw vdd gp6 gn6 idac8_driver weight=16
xdrv7 vdd 0 vsw vdd gp7 gn7 idac8_driver weight=16
xdrv8 vdd 0 vsw vdd gp8 gn8 idac8_driver weight=16
xdrv9 vdd 0 vsw vdd gp9 gn9 idac8_driver weight=16
xdrv10 vdd 0 vsw vdd gp10 gn10 idac8_driver weight=16
xdrv11 vdd 0 vsw vdd gp11 gn11 idac8_driver weight=16
xdrv12 vdd 0 vsw vdd gp12 gn12 idac8_driver weight=16
xdrv13 vdd 0 vsw vdd gp13 gn13 idac8_driver weight=16
xdrv14 vdd 0 vsw vdd gp14 gn14 idac8_driver weight=16
xdrv15 vdd 0 vsw vdd gp15 gn15 idac8_driver weight=8
xdrv16 vdd 0 vsw vdd gp16 gn16 idac8_driver weight=4
xdrv17 vdd 0 vsw vdd gp17 gn17 idac8_driver weight=2
xdrv18 vdd 0 vsw vdd gp18 gn18 idac8_driver weight=1

* switches, fed by their units, into the output loads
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
iunit0 vdd c0 40u
iunit1 vdd c1 40u
iunit2 vdd c2 40u
iunit3 vdd c3 40u
iunit4 vdd c4 40u
iunit5 vdd c5 40u
iunit6 vdd c6 40u
iunit7 vdd c7 40u
iunit8 vdd c8 40u
iunit9 vdd c9 40u
iunit10 vdd c10 40u
iunit11 vdd c11 40u
iunit12 vdd c12 40u
iunit13 vdd c13 40u
iunit14 vdd c14 40u
iunit15 vdd c15 20u
iunit16 vdd c16 10u
iunit17 vdd c17 5u
iunit18 vdd c18 2.5u
rloadp ioutp 0 500
cloadp ioutp 0 2p
rloadn ioutn 0 500
cloadn ioutn 0 2p

* recovery load, set in the second run
* A full-scale step takes 0.75 to 0.83 pC from vsw over the four corners, in a one-off transient
* of these drivers and switches from a fixed vsw. Returned within the 10 ns that the settling
* budget leaves the vsw tail, the largest is 83 uA above idle.
iload vsw 0 dc 0

* break the loop between amplifier output and pass gate
vi xg xy dc 0 ac 1
ii 0 xy dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
* vectors, each list named once and used by save and wrdata
set voltages = ( v(xy) v(xg) )
set current = ( i(vi) )
set regulated = ( v(vsw) )
save $voltages $current $regulated

* run idle
op
let vsw_idle_v = v(vsw)
let pass_idle_ua = @n.xbias.xmpp.nsg13_lv_pmos[ids]*1e6
echo "vsw_idle_v = $&vsw_idle_v"
echo "pass_idle_ua = $&pass_idle_ua"
ac dec 20 1 10G
wrdata vsw_idle_v.txt $voltages
alter @vi[acmag] = 0
alter @ii[acmag] = 1
ac dec 20 1 10G
wrdata vsw_idle_i.txt $current

* run with the recovery load
alter @iload[dc] = 83u
op
let vsw_load_v = v(vsw)
let pass_load_ua = @n.xbias.xmpp.nsg13_lv_pmos[ids]*1e6
echo "vsw_load_v = $&vsw_load_v"
echo "pass_load_ua = $&pass_load_ua"
alter @vi[acmag] = 1
alter @ii[acmag] = 0
ac dec 20 1 10G
wrdata vsw_load_v.txt $voltages
alter @vi[acmag] = 0
alter @ii[acmag] = 1
ac dec 20 1 10G
wrdata vsw_load_i.txt $current
quit
.endc
.end
