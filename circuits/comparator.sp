* comparator of vint against vth, with a current boost during a decision

.subckt comparator vdd vss vint vth cmp vbp vbpc

* tail, two units of 100 nA under a cascode, so that the tail's swing stays off vbp
xmtail tailtop vbp vdd vdd sg13_lv_pmos w=4u l=2u
xmtailc tail vbpc tailtop vdd sg13_lv_pmos w=4u l=1u

* input pair
* 0.1 um2 of gate on vth keeps tunnelling from the gain hold near 5 pA
xmina a vint tail vdd sg13_lv_pmos w=0.5u l=0.2u
xminb b vth tail vdd sg13_lv_pmos w=0.5u l=0.2u

* diode loads
xmda a a vss vss sg13_lv_nmos w=0.3u l=0.13u
xmdb b b vss vss sg13_lv_nmos w=0.3u l=0.13u

* tail boost
* twice the vint-side current returns to the tail through a pmos mirror, so the loop gain
* passes one as vint nears vth and the tail rises to its 800 nA limit; at rest vint is far
* above vth and the boost carries nothing
xmboostn boost a vss vss sg13_lv_nmos w=0.6u l=0.13u
xmboostd boost boost vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmlimit limittop vbp vdd vdd sg13_lv_pmos w=16u l=2u
xmlimitc limit vbpc limittop vdd sg13_lv_pmos w=16u l=1u
xmboostp tail boost limit vdd sg13_lv_pmos w=0.6u l=0.13u

* second stage, vint side pulls down against the mirrored vth side
xmdown out a vss vss sg13_lv_nmos w=0.6u l=0.13u
xmmirror pmirror b vss vss sg13_lv_nmos w=0.6u l=0.13u
xmpd pmirror pmirror vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmup out pmirror vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* output stage
* a copy of the pmirror diode against a copy of the vth-side current, so the output
* switches where out crosses pmirror at every corner, not at an inverter threshold
xmcmp cmp out vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xmload cmp b vss vss sg13_lv_nmos w=0.6u l=0.13u

xwvth vth vss cparasitic c=2f
.ends comparator
