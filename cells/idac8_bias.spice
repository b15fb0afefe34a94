* idac8 bias generator

* switch one trim gate between btrim (trim high) and vdd
* Break before make, because a slow trim edge must never join vdd to btrim. tl turns the pull-up off at a
* lower trim voltage than the one at which tb turns the gate on. Swept at DC, a bit passes at most 20 pA from
* vdd into btrim at the four corners, where one shared inverter passed 0.2 to 11 uA.
.subckt idac8_trim_bit vdd vss trim btrim g
XMIP tb trim vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; strong, raises the threshold of tb
XMIN tb trim vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMLP tl trim vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMLN tl trim vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; strong, lowers the threshold of tl
XMHP th tl vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMHN th tl vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMGN g trim btrim vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMGP g tb btrim vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMU g th vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends idac8_trim_bit

.subckt idac8_bias vdd vss en vref trim0 trim1 trim2 trim3 trim4 trim5 bvo bvg iref ibias vcas vsw xy xg

* invert en
XMEP enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMEN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* convert vref to I0 = vref / R0
* bvo and bvg are joined only outside the cell, so a testbench can break the loop there.
XR0 vr vss vss rppd w=0.5u l=29u b=3 ; 60 kOhm at tt, 0.6 V across it
XMP0 vr bvg vdd vdd sg13_lv_pmos w=32u l=4u ng=16 as=10.88p ad=10.88p ps=74.88u pd=74.88u ; 16 fingers of 2u/4u at 0.63 uA, the unit of every bvg mirror

* compare vr with vref, vr on the diode side
XMN1 d1 vr tail vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; W/L of 2 shares the headroom between tail and pair at ss_hot
XMN2 bvo vref tail vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP1 d1 d1 vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; one bvg finger, so d1 sits at bvg
XMP2 bvo d1 vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNT tail nb vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1.25 uA tail, one nb unit

* compensate the loop on bvg
XMCC vdd bvg vdd vdd sg13_lv_pmos w=17.5u l=17.5u as=5.95p ad=5.95p ps=35.68u pd=35.68u ; 306 um2 of gate sets the crossover near 3 MHz

* bias the NMOS sinks
* Cascode the trim reference sink and its diode alike, because this NMOS gains about 30 % of
* current between 0.25 and 0.8 V of drain voltage (DIBL) and btrim moves with the corner.
XMPI nc bvg vdd vdd sg13_lv_pmos w=4u l=4u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u ; 1.25 uA, two bvg fingers
XRSB nc nb vss rppd w=0.5u l=38u b=7 ; about 160 kOhm, its 0.2 V drop lifts the cascode gates above nb
XMDC nb nc y1 vss sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; cascode, keeps y1 equal to y2, long for its own output resistance
XMND y1 nb vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 16 um2 keeps the mirror mismatch near 1 %
XMMC btrim nc y2 vss sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; btrim follows vdd, so this cascode sets the trim mirror's supply rejection
XMNM y2 nb vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1.25 uA into the trim diode

* clamp everything off while en is low
XMK1 bvg en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMK2 nc enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMK3 btrim en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* start the loop
* Pull bvg down while vr is low and en is high. It never touches vr, so it adds no current to R0.
XMS3 st enb vdd vdd sg13_lv_pmos w=0.15u l=40u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak pull-up, about 0.15 uA at tt
XMS1 st vr vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; sinks the pull-up long before vr reaches 0.6 V
XMS4 st enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS2 bvg st vss vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* source ibias
XMPB ibias bvg vdd vdd sg13_lv_pmos w=8u l=4u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u ; 2.5 uA, four bvg fingers

* mirror iref in units of 0.5u/8u
* iref = 1.25 uA x (126 + trim) / 79. The bits switch their gates, so no switch carries current.
* Both sides are cascoded from pcas, so the outputs see the diode's drain voltage whatever the supply.
XMTD dt btrim vdd vdd sg13_lv_pmos w=39.5u l=8u ng=79 as=13.43p ad=13.43p ps=132.7u pd=132.7u ; 79 units of 15.8 nA
XMTDC btrim pcas dt vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; diode-side cascode, 1.25 uA
XMTB it btrim vdd vdd sg13_lv_pmos w=63u l=8u ng=126 as=21.42p ad=21.42p ps=211.7u pd=211.7u ; 126 units
XMT0 it g0 vdd vdd sg13_lv_pmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 1 unit
XMT1 it g1 vdd vdd sg13_lv_pmos w=1u l=8u ng=2 as=0.34p ad=0.34p ps=3.36u pd=3.36u ; 2 units
XMT2 it g2 vdd vdd sg13_lv_pmos w=2u l=8u ng=4 as=0.68p ad=0.68p ps=6.72u pd=6.72u ; 4 units
XMT3 it g3 vdd vdd sg13_lv_pmos w=4u l=8u ng=8 as=1.36p ad=1.36p ps=13.44u pd=13.44u ; 8 units
XMT4 it g4 vdd vdd sg13_lv_pmos w=8u l=8u ng=16 as=2.72p ad=2.72p ps=26.88u pd=26.88u ; 16 units
XMT5 it g5 vdd vdd sg13_lv_pmos w=16u l=8u ng=32 as=5.44p ad=5.44p ps=53.76u pd=53.76u ; 32 units
XMTC iref pcas it vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u ; output cascode, twice the diode side's width for 2.5 uA

* bias the trim cascodes
XMPC pcas pcas vdd vdd sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; narrow diode for a low pcas, sized by DC sweeps of the full scale against supply
XMNC pcas nb vss vss sg13_lv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1.25 uA, one nb unit

* switch the trim gates
XBIT0 vdd vss trim0 btrim g0 idac8_trim_bit
XBIT1 vdd vss trim1 btrim g1 idac8_trim_bit
XBIT2 vdd vss trim2 btrim g2 idac8_trim_bit
XBIT3 vdd vss trim3 btrim g3 idac8_trim_bit
XBIT4 vdd vss trim4 btrim g4 idac8_trim_bit
XBIT5 vdd vss trim5 btrim g5 idac8_trim_bit

* set vcas from a resistor ratio
* The unit stack allows only 0.73 V +- 0.02 V from vdd to vcas, less than a replica of M1 and M2 moves with VT
* over the corners. The drop is I0 / 2 through 2.41 R0 instead, which holds 0.72 V at every corner.
XRC vdd vcas vss rppd w=0.5u l=27.8u b=9 ; 144 kOhm, same width and segment pitch as R0 for the ratio
XMVC vcas nc yv vss sg13_lv_nmos w=4u l=1u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u ; cascode, vcas moves 0.24 V with vdd
XMNV yv nb vss vss sg13_lv_nmos w=8u l=8u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u ; 5 uA, four nb units
* Hold vcas to vdd, because the c lines kick it through the cascodes' drain overlap and its 144 kOhm source recovers over microseconds.
XMCV1 vdd vcas vdd vdd sg13_lv_pmos w=85u l=5u ng=17 as=28.9p ad=28.9p ps=187u pd=187u ; 425 um2, about 5 pF
XMCV2 vdd vcas vdd vdd sg13_lv_pmos w=85u l=5u ng=17 as=28.9p ad=28.9p ps=187u pd=187u

* make the vsw reference
XMPR vswref bvg vdd vdd sg13_lv_pmos w=8u l=4u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u ; 2.5 uA, four bvg fingers
XMPD vss vss vswref vdd sg13_lv_pmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; VSG 0.69 V at 2.5 uA, tracks the switch VT
* Decouple the reference, because the drain of XMIB kicks it through its gate overlap when xy swings.
XMCR vss vswref vss vss sg13_lv_nmos w=20u l=10u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; 2.4 pF
XMPN nsw bvg vdd vdd sg13_lv_pmos w=4u l=4u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u ; 1.25 uA, two bvg fingers
XMNS nsw nsw vss vss sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; one 1.25 uA unit for the regulator sinks

* regulate vsw
* xy and xg are joined only outside the cell, so a testbench can break the loop there.
* A full-scale step takes about 0.8 pC from vsw in 0.5 ns. XMCD carries the step (about 25 mV), then the
* loop recharges it through XMPP within about 10 ns. Its crossover is 7 to 15 MHz idle and 32 to 53 MHz
* at the 83 uA of the recharge, where the xy pole leaves 51 deg of margin at ff_cold.
XMIA xa vsw xt vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=3.4p ps=21.36u pd=21.36u ; weak inversion at 10 uA
XMIB xy vswref xt vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=3.4p ps=21.36u pd=21.36u
XMIT xt nsw vss vss sg13_lv_nmos w=8u l=2u ng=16 as=2.72p ad=2.72p ps=26.88u pd=26.88u ; 20 uA, sixteen nsw units
XMLA xa xa vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u ; L 0.5 um keeps the load resistance in XRY
XMLB xy xa vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u
XRY xy xa vss rppd w=0.5u l=30u b=9 ; 156 kOhm, gain near 10 with the xy pole above the crossover
XMPP vsw xg vdd vdd sg13_lv_pmos w=20u l=0.13u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u ; pass device, weak inversion when idle for the most gm per uA
XMSK vsw nsw vss vss sg13_lv_nmos w=4u l=2u ng=8 as=1.36p ad=1.36p ps=13.44u pd=13.44u ; 10 uA, keeps XMPP biased without a load
XMCD1 vss vsw vss vss sg13_lv_nmos w=340u l=2u ng=34 as=115.6p ad=115.6p ps=748u pd=748u ; 680 um2, 8 pF, short L for a fast channel
XMCD2 vss vsw vss vss sg13_lv_nmos w=340u l=2u ng=34 as=115.6p ad=115.6p ps=748u pd=748u
XMCD3 vss vsw vss vss sg13_lv_nmos w=340u l=2u ng=34 as=115.6p ad=115.6p ps=748u pd=748u
XMCD4 vss vsw vss vss sg13_lv_nmos w=340u l=2u ng=34 as=115.6p ad=115.6p ps=748u pd=748u

.ends idac8_bias
