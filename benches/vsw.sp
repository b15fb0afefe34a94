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

* load vsw with the steering column at code 255, its units into the output loads
* Every segment holds one switch gate at vsw whatever the code, so the code only sets which side it is.
xsteer vdd 0 vsw vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 ioutp ioutn idac8_steering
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
