.subckt ptat_bias vdd vss vbp vbn vbl vbpc

* beta multiplier
xmirror_diode vbp vbp vdd vdd sg13_lv_pmos w=2u l=2u $ unit pmos
xmirror_out vbn vbp vdd vdd sg13_lv_pmos w=2u l=2u $ unit pmos
xdiode vbn vbn vss vss sg13_lv_nmos w=1u l=2u $ unit nmos, so vbn matches a diode-connected unit at 100 nA
xwide vbp vbn degen vss sg13_lv_nmos w=4u l=2u ng=4 $ four units give n ut ln4 across the resistor
xdegen degen vss vss rppd w=0.5u l=110u b=9 $ about 575 kohm for 100 nA at tt, 27 c

* low-current line
* one 1 um by 20 um nmos on vbl carries about 3.7 nA. shorter channels leave the diode under 4 ut,
* where its current falls off and the ratio drifts by up to 85% at ff_hot
xline vbl vbp vdd vdd sg13_lv_pmos w=1u l=10u $ about 12 nA
xline_diode vbl vbl vss vss sg13_lv_nmos w=4u l=20u ng=4

* cascode gate line
* the diode runs at about 17 times the unit's current density, which puts vbpc 0.18 to 0.20 v
* under vbp and leaves a unit pmos under a cascode about 0.1 v of drain swing
xcasc_diode vbpc vbpc vdd vdd sg13_lv_pmos w=0.15u l=10u
xcasc_sink vbpc vbn vss vss sg13_lv_nmos w=0.5u l=8u $ an eighth of a unit, about 12 na
* decoupling as a pmos in inversion, 1.05 to 1.2 pf over the corners at vsg of 0.55 to 0.65 v, on
* a sixth of the area of a 1 pf cmim. its gate leaks 0.3 to 0.6 na at tt and up to 1.9 na at ff
* into the line, which moves vbpc by a few mv
xcasc_decouple vdd vbpc vdd vdd sg13_lv_pmos w=10u l=10u

* start-up request
* the weak pull-up has its gates on vss, because its long channels on vbn stretched the settling by 10 us
xpullup1 pull1 vss vdd vdd sg13_lv_pmos w=0.15u l=100u $ six in series hold the idle current near 10 nA
xpullup2 pull2 vss pull1 vdd sg13_lv_pmos w=0.15u l=100u
xpullup3 pull3 vss pull2 vdd sg13_lv_pmos w=0.15u l=100u
xpullup4 pull4 vss pull3 vdd sg13_lv_pmos w=0.15u l=100u
xpullup5 pull5 vss pull4 vdd sg13_lv_pmos w=0.15u l=100u
xpullup6 start vss pull5 vdd sg13_lv_pmos w=0.15u l=100u
xkick vdd start cap_cmim w=8u l=8u $ lifts start along the supply ramp
xsense start vbn vss vss sg13_lv_nmos w=1u l=2u $ unit, releases at about a tenth of the final current

* start-up drive
xinvert_p start_b start vdd vdd sg13_lv_pmos w=0.3u l=1u
xinvert_n start_b start vss vss sg13_lv_nmos w=0.15u l=0.13u $ short for its higher threshold and low leakage hot
* vbp is pulled down by a pmos because an nmos with its gate near 0 V leaks several nA at ff_hot
xpull vss start_b vbp vdd sg13_lv_pmos w=1u l=0.5u

.ends ptat_bias
