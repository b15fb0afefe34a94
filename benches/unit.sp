* idac8 unit-current mismatch
* The reference is 64 units in parallel, diode connected through their drains, so
* its own mismatch adds under 1 % to the measured sigma.
xref0 vg vg vcas vdd idac8_unit
xref1 vg vg vcas vdd idac8_unit
xref2 vg vg vcas vdd idac8_unit
xref3 vg vg vcas vdd idac8_unit
xref4 vg vg vcas vdd idac8_unit
xref5 vg vg vcas vdd idac8_unit
xref6 vg vg vcas vdd idac8_unit
xref7 vg vg vcas vdd idac8_unit
xref8 vg vg vcas vdd idac8_unit
xref9 vg vg vcas vdd idac8_unit
xref10 vg vg vcas vdd idac8_unit
xref11 vg vg vcas vdd idac8_unit
xref12 vg vg vcas vdd idac8_unit
xref13 vg vg vcas vdd idac8_unit
xref14 vg vg vcas vdd idac8_unit
xref15 vg vg vcas vdd idac8_unit
xref16 vg vg vcas vdd idac8_unit
xref17 vg vg vcas vdd idac8_unit
xref18 vg vg vcas vdd idac8_unit
xref19 vg vg vcas vdd idac8_unit
xref20 vg vg vcas vdd idac8_unit
xref21 vg vg vcas vdd idac8_unit
xref22 vg vg vcas vdd idac8_unit
xref23 vg vg vcas vdd idac8_unit
xref24 vg vg vcas vdd idac8_unit
xref25 vg vg vcas vdd idac8_unit
xref26 vg vg vcas vdd idac8_unit
xref27 vg vg vcas vdd idac8_unit
xref28 vg vg vcas vdd idac8_unit
xref29 vg vg vcas vdd idac8_unit
xref30 vg vg vcas vdd idac8_unit
xref31 vg vg vcas vdd idac8_unit
xref32 vg vg vcas vdd idac8_unit
xref33 vg vg vcas vdd idac8_unit
xref34 vg vg vcas vdd idac8_unit
xref35 vg vg vcas vdd idac8_unit
xref36 vg vg vcas vdd idac8_unit
xref37 vg vg vcas vdd idac8_unit
xref38 vg vg vcas vdd idac8_unit
xref39 vg vg vcas vdd idac8_unit
xref40 vg vg vcas vdd idac8_unit
xref41 vg vg vcas vdd idac8_unit
xref42 vg vg vcas vdd idac8_unit
xref43 vg vg vcas vdd idac8_unit
xref44 vg vg vcas vdd idac8_unit
xref45 vg vg vcas vdd idac8_unit
xref46 vg vg vcas vdd idac8_unit
xref47 vg vg vcas vdd idac8_unit
xref48 vg vg vcas vdd idac8_unit
xref49 vg vg vcas vdd idac8_unit
xref50 vg vg vcas vdd idac8_unit
xref51 vg vg vcas vdd idac8_unit
xref52 vg vg vcas vdd idac8_unit
xref53 vg vg vcas vdd idac8_unit
xref54 vg vg vcas vdd idac8_unit
xref55 vg vg vcas vdd idac8_unit
xref56 vg vg vcas vdd idac8_unit
xref57 vg vg vcas vdd idac8_unit
xref58 vg vg vcas vdd idac8_unit
xref59 vg vg vcas vdd idac8_unit
xref60 vg vg vcas vdd idac8_unit
xref61 vg vg vcas vdd idac8_unit
xref62 vg vg vcas vdd idac8_unit
xref63 vg vg vcas vdd idac8_unit
iref vg 0 160u

* unit under test, drain at a typical common-node voltage
xdut d vg vcas vdd idac8_unit
vd d 0 0.55

* supplies and cascode bias
vdd vdd 0 {vdd}
vcas vcas 0 {vdd-0.71}

.control
op
let iunit_ua = i(vd)*1e6
print iunit_ua
.endc
.end
