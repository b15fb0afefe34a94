* idac8 drawn core into its switches, 256 codes in one DC sweep
.include ../cells/idac8_bias.spice
.include ../cells/idac8_switch.spice

* core with its loop closed, bias at trim 32
xcore vdd 0 en vg vg vcas iref ibias c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 idac8_core
xbias vdd 0 en vref 0 0 0 0 0 trim5 bv bv iref ibias vcas vsw xy xy idac8_bias

* supplies and static inputs
vdd vdd 0 {vdd}
ven en 0 {vdd}
vtrim5 trim5 0 {vdd}
vref vref_src 0 0.6
rref vref_src vref 1k

* switches and loads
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
rloadp ioutp 0 500
cloadp ioutp 0 2p
rloadn ioutn 0 500
cloadn ioutn 0 2p

* switch gates from the code: 0 V turns a side on, vsw turns it off
* Between two codes each gate ramps over the middle half of the step, so the sweep
* follows a continuous path and every integer point is a settled code.
.func code_now() {floor(v(code) + 1e-6)}
.func ramp() {min(max(2 * (v(code) - code_now() - 0.25), 0), 1)}
.func segment(n, k) {floor(n / 16) > k + 0.5 ? 1 : 0}
.func bit(n, weight) {floor(n / weight) - 2 * floor(n / (2 * weight))}
vcode code 0 0
bgp0 gp0 0 v = v(vsw) * (1 - (segment(code_now(), 0) + (segment(code_now() + 1, 0) - segment(code_now(), 0)) * ramp()))
bgn0 gn0 0 v = v(vsw) * (segment(code_now(), 0) + (segment(code_now() + 1, 0) - segment(code_now(), 0)) * ramp())
bgp1 gp1 0 v = v(vsw) * (1 - (segment(code_now(), 1) + (segment(code_now() + 1, 1) - segment(code_now(), 1)) * ramp()))
bgn1 gn1 0 v = v(vsw) * (segment(code_now(), 1) + (segment(code_now() + 1, 1) - segment(code_now(), 1)) * ramp())
bgp2 gp2 0 v = v(vsw) * (1 - (segment(code_now(), 2) + (segment(code_now() + 1, 2) - segment(code_now(), 2)) * ramp()))
bgn2 gn2 0 v = v(vsw) * (segment(code_now(), 2) + (segment(code_now() + 1, 2) - segment(code_now(), 2)) * ramp())
bgp3 gp3 0 v = v(vsw) * (1 - (segment(code_now(), 3) + (segment(code_now() + 1, 3) - segment(code_now(), 3)) * ramp()))
bgn3 gn3 0 v = v(vsw) * (segment(code_now(), 3) + (segment(code_now() + 1, 3) - segment(code_now(), 3)) * ramp())
bgp4 gp4 0 v = v(vsw) * (1 - (segment(code_now(), 4) + (segment(code_now() + 1, 4) - segment(code_now(), 4)) * ramp()))
bgn4 gn4 0 v = v(vsw) * (segment(code_now(), 4) + (segment(code_now() + 1, 4) - segment(code_now(), 4)) * ramp())
bgp5 gp5 0 v = v(vsw) * (1 - (segment(code_now(), 5) + (segment(code_now() + 1, 5) - segment(code_now(), 5)) * ramp()))
bgn5 gn5 0 v = v(vsw) * (segment(code_now(), 5) + (segment(code_now() + 1, 5) - segment(code_now(), 5)) * ramp())
bgp6 gp6 0 v = v(vsw) * (1 - (segment(code_now(), 6) + (segment(code_now() + 1, 6) - segment(code_now(), 6)) * ramp()))
bgn6 gn6 0 v = v(vsw) * (segment(code_now(), 6) + (segment(code_now() + 1, 6) - segment(code_now(), 6)) * ramp())
bgp7 gp7 0 v = v(vsw) * (1 - (segment(code_now(), 7) + (segment(code_now() + 1, 7) - segment(code_now(), 7)) * ramp()))
bgn7 gn7 0 v = v(vsw) * (segment(code_now(), 7) + (segment(code_now() + 1, 7) - segment(code_now(), 7)) * ramp())
bgp8 gp8 0 v = v(vsw) * (1 - (segment(code_now(), 8) + (segment(code_now() + 1, 8) - segment(code_now(), 8)) * ramp()))
bgn8 gn8 0 v = v(vsw) * (segment(code_now(), 8) + (segment(code_now() + 1, 8) - segment(code_now(), 8)) * ramp())
bgp9 gp9 0 v = v(vsw) * (1 - (segment(code_now(), 9) + (segment(code_now() + 1, 9) - segment(code_now(), 9)) * ramp()))
bgn9 gn9 0 v = v(vsw) * (segment(code_now(), 9) + (segment(code_now() + 1, 9) - segment(code_now(), 9)) * ramp())
bgp10 gp10 0 v = v(vsw) * (1 - (segment(code_now(), 10) + (segment(code_now() + 1, 10) - segment(code_now(), 10)) * ramp()))
bgn10 gn10 0 v = v(vsw) * (segment(code_now(), 10) + (segment(code_now() + 1, 10) - segment(code_now(), 10)) * ramp())
bgp11 gp11 0 v = v(vsw) * (1 - (segment(code_now(), 11) + (segment(code_now() + 1, 11) - segment(code_now(), 11)) * ramp()))
bgn11 gn11 0 v = v(vsw) * (segment(code_now(), 11) + (segment(code_now() + 1, 11) - segment(code_now(), 11)) * ramp())
bgp12 gp12 0 v = v(vsw) * (1 - (segment(code_now(), 12) + (segment(code_now() + 1, 12) - segment(code_now(), 12)) * ramp()))
bgn12 gn12 0 v = v(vsw) * (segment(code_now(), 12) + (segment(code_now() + 1, 12) - segment(code_now(), 12)) * ramp())
bgp13 gp13 0 v = v(vsw) * (1 - (segment(code_now(), 13) + (segment(code_now() + 1, 13) - segment(code_now(), 13)) * ramp()))
bgn13 gn13 0 v = v(vsw) * (segment(code_now(), 13) + (segment(code_now() + 1, 13) - segment(code_now(), 13)) * ramp())
bgp14 gp14 0 v = v(vsw) * (1 - (segment(code_now(), 14) + (segment(code_now() + 1, 14) - segment(code_now(), 14)) * ramp()))
bgn14 gn14 0 v = v(vsw) * (segment(code_now(), 14) + (segment(code_now() + 1, 14) - segment(code_now(), 14)) * ramp())
bgp15 gp15 0 v = v(vsw) * (1 - (bit(code_now(), 8) + (bit(code_now() + 1, 8) - bit(code_now(), 8)) * ramp()))
bgn15 gn15 0 v = v(vsw) * (bit(code_now(), 8) + (bit(code_now() + 1, 8) - bit(code_now(), 8)) * ramp())
bgp16 gp16 0 v = v(vsw) * (1 - (bit(code_now(), 4) + (bit(code_now() + 1, 4) - bit(code_now(), 4)) * ramp()))
bgn16 gn16 0 v = v(vsw) * (bit(code_now(), 4) + (bit(code_now() + 1, 4) - bit(code_now(), 4)) * ramp())
bgp17 gp17 0 v = v(vsw) * (1 - (bit(code_now(), 2) + (bit(code_now() + 1, 2) - bit(code_now(), 2)) * ramp()))
bgn17 gn17 0 v = v(vsw) * (bit(code_now(), 2) + (bit(code_now() + 1, 2) - bit(code_now(), 2)) * ramp())
bgp18 gp18 0 v = v(vsw) * (1 - (bit(code_now(), 1) + (bit(code_now() + 1, 1) - bit(code_now(), 1)) * ramp()))
bgn18 gn18 0 v = v(vsw) * (bit(code_now(), 1) + (bit(code_now() + 1, 1) - bit(code_now(), 1)) * ramp())

.control
set wr_singlescale
set wr_vecnames
dc vcode 0 255 0.25
wrdata core.txt v(ioutp) v(ioutn)
.endc
.end
