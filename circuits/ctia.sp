* single-transistor capacitive transimpedance integrator with auto-zero reset

.subckt ctia vdd vss hold vint vrefh vbp vbpc s_in s_int s_intb s_az sum gate

* inverter amplifier
* weak inversion keeps vdsat near 0.1 V, so vint can ramp down to 0.10 V
* gate is a pin of its own so that the loop can be opened there; the top joins it to sum
xm1 drain gate vss vss sg13_lv_nmos w=20u l=0.5u ng=4
* load under a cascode
* 40 vbp units by size at half the unit length, which carry 3.1 uA at tt, 2.3 uA at ss_cold and
* 4.2 uA at ff_hot. the drain swings by about 0.7 V at every count; the cascode holds the load's
* drain, so its gate overlap does not kick the shared vbp line
xm2 load vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=8
xm2c drain vbpc load vdd sg13_lv_pmos w=20u l=0.5u ng=4

* integration capacitor and time advance
* cint and cadvance together hold about 218 fF, which gives about 147 fC a count at gain code 226.
* cadvance charges through radvance, so vint runs radvance cadvance^2 / 218 fF (about 8 ns) ahead of
* the charge on sum; that cancels the comparator delay and the auto-zero level shift,
* and tracks the load current, which is set by an rppd too. three quarters of the capacitance
* sit in cadvance so that radvance stays short and its own capacitance to substrate small
xcint vint sum cap_cmim w=5.95u l=5.95u
xcadvance advance sum cap_cmim w=10.5u l=10.5u
xradvance vint advance vss rppd w=0.5u l=32.5u b=3 $ 130 um, about 67 kohm

* input charge store behind m5 while s_in is open
* 100 fF keeps the hold node within about 0.11 V over an 8 ns pulse at 1.4 uA
xchold hold vss cap_cmim w=8.1u l=8.1u

* s_in: hold to sum
xmin hold s_in sum vss sg13_lv_nmos w=0.5u l=0.13u

* s_int: out plate (vint) to drain, the full vint range needs both devices
xmintn vint s_int drain vss sg13_lv_nmos w=0.5u l=0.13u
xmintp vint s_intb drain vdd sg13_lv_pmos w=1u l=0.13u

* s_rst: out plate (vint) to vrefh, closed while s_int is low
* 2 um keeps the out plate time constant under 1 ns against cint
xmrst vint s_int vrefh vdd sg13_lv_pmos w=2u l=0.13u
* advance is reset with vint, or cadvance would carry part of the last count into the next
xmrsta advance s_int vrefh vdd sg13_lv_pmos w=0.5u l=0.13u

* s_az: drain to gate of m1, with a half-size dummy on sum
* s_az falls slowly, so the nmos opens near 0.85 V, well before the pmos of s_int closes
* near 0.5 V; on the way up the pmos opens first
xmaz drain s_az sum vss sg13_lv_nmos w=0.3u l=0.13u
xmazd sum s_int sum vss sg13_lv_nmos w=0.15u l=0.13u

* wire loads
xwsum sum vss cparasitic c=3f
xwint vint vss cparasitic c=3f
.ends ctia
