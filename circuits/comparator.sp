* comparator of vint against vth, with a limited tail boost during a decision

.subckt comparator vdd vss vint vth cmp vbp vbpc

* tail
* seven vbp units under a cascode: 650 nA at tt, 500 nA at ss_cold, 870 nA at ff_hot. It never
* switches, so no gate on vbp moves its charge; the boost enters below the cascode.
xmtail tailtop vbp vdd vdd sg13_lv_pmos w=14u l=2u ng=4
xmtailc tail vbpc tailtop vdd sg13_lv_pmos w=14u l=1u ng=4

* input pair
* 0.1 um2 of gate on vth keeps tunnelling from the gain hold near 5 pA
xmina a vint tail vdd sg13_lv_pmos w=0.76u l=0.13u
xminb b vth tail vdd sg13_lv_pmos w=0.76u l=0.13u

* diode loads
xmda a a vss vss sg13_lv_nmos w=0.5u l=0.5u
xmdb b b vss vss sg13_lv_nmos w=0.5u l=0.5u

* vint side mirrored to the pmos side, off at rest
* 1:1 by size, but the copy's drain sits about 0.4 V above the diode's, so at balance it carries
* 1.35 times the a current at tt (730 nA), 1.19 at ss_cold and 1.47 at ff_hot
xmcopy p a vss vss sg13_lv_nmos w=0.5u l=0.5u
xmpd p p vdd vdd sg13_lv_pmos w=0.6u l=0.5u

* tail boost
* a copy of p through a limit on vbpc; at balance it adds 430 nA at tt (0.59 of the p current),
* which lifts the tail to 1.7 times its rest current. Past the decision the limit holds it to
* 0.69 uA at tt (0.51 to 0.92 uA over the corners). The limit switches at every decision, so its
* gate is on vbpc, whose own 1 pF holds it within 0.5 mV, and not on vbp.
xmboost tail p lim vdd sg13_lv_pmos w=0.57u l=0.5u
xmlim lim vbpc vdd vdd sg13_lv_pmos w=0.5u l=0.5u

* decision node
* a side up against b side down, both 1:1 by size (1.03 and 1.16 at balance with out at 0.5 V);
* at rest out sits at vss and neither carries current
xmup out p vdd vdd sg13_lv_pmos w=0.6u l=0.5u
xmdown out b vss vss sg13_lv_nmos w=0.5u l=0.5u

* output
xinv1n x out vss vss sg13_lv_nmos w=0.15u l=0.25u
xinv1p x out vdd vdd sg13_lv_pmos w=0.15u l=0.25u
xinv2n cmp x vss vss sg13_lv_nmos w=0.3u l=0.13u
xinv2p cmp x vdd vdd sg13_lv_pmos w=0.6u l=0.13u

xwvth vth vss cparasitic c=2f
.ends comparator
