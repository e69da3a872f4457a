.subckt trim_dac vdd vss vrefh vrefo vrefl q0 edac cal count phi1 phi2 cs ofs_hold gain_hold ofs_gate gain_gate

* control inverses
xphi1_n phi1_n phi1 vdd vss trim_dac_inv
xcal_n cal_n cal vdd vss trim_dac_inv

* level of a one, vrefo or vrefh by cal
xone_high one cal_n vrefh vdd sg13_lv_pmos w=2.4u l=0.13u
xone_offset one cal_n vrefo vss sg13_lv_nmos w=2.4u l=0.5u $ long for its low threshold, so that vrefo still passes at ss_cold

* sample drive
* q0 reaches only gates whose outputs phi1 holds, because it toggles with every count in acquisition
xlow_on low_on phi1_n q0 vdd vss trim_dac_nor2
xone_off one_off phi1 q0 vdd vss trim_dac_nand2
xone_on one_on one_off vdd vss trim_dac_inv

* sample switches
* cs is sampled on every phi1, with or without edac, because only the share switches reach the holds
xlow cs low_on vrefl vss sg13_lv_nmos w=0.6u l=0.13u
* the long nmos has the lower threshold, so it still passes vrefo, 0.5 V, at 1.08 V and 0 C:
* at 1u/0.13u cs reached only 0.475 V in the sample at ss_cold
xone_n cs one_on one vss sg13_lv_nmos w=3u l=0.5u
xone_p cs one_off one vdd sg13_lv_pmos w=2.4u l=0.13u $ cs ends phi1 within 0.02 mV of vrefo and 0.22 mV of vrefh at tt

* cs held at vrefo while edac is low, so that each off share switch sees a fixed level and
* not the level of the other hold's last conversion
xpark cs edac vrefo vrefh sg13_lv_pmos w=0.3u l=0.13u

* share drive
* both share gates are nors that take the phase through one pmos
xphase2 phi2_n phi2 edac vdd vss trim_dac_nand2
xshare_phase share_supply phi2_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xshare_ofs_p share_ofs_on cal share_supply vdd sg13_lv_pmos w=1.2u l=0.13u
xshare_ofs_phase share_ofs_on phi2_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xshare_ofs_word share_ofs_on cal vss vss sg13_lv_nmos w=0.3u l=0.13u
xshare_gain_p share_gain_on cal_n share_supply vdd sg13_lv_pmos w=1.2u l=0.13u
xshare_gain_phase share_gain_on phi2_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xshare_gain_word share_gain_on cal_n vss vss sg13_lv_nmos w=0.3u l=0.13u

* complements at vdd
xshare_gain_full share_gain_full share_gain_on vdd vss trim_dac_inv

* gates that stay on over a hold swing to vrefh only, because an nmos channel under a gate at vdd
* tunnels 1 to 5 pA into the hold at ff_hot
xshare_gain_off share_gain_off share_gain_on vrefh vss trim_dac_inv
xiso_off iso_off count vrefh vss trim_dac_inv
xiso_on iso_on iso_off vrefh vss trim_dac_inv

* share switch to the offset hold
* one long thin-oxide nmos, whose low threshold passes vrefo, 0.5 V, at ss_cold from a gate at
* vdd. Offset levels lie within 0.5 V of vss, where a thin-oxide nmos under a gate at 0 V leaks
* 0.5 to 5 nA per um at ff_hot, so trim_dac_negoff turns it off to below vss: under -0.35 V this
* one passes under 0.7 pA into a hold at 0 V with cs at 0.5 or 0.9 V at ff_hot
xso_drive share_ofs_gate share_ofs_on vdd vrefh vss trim_dac_negoff
xso_n cs share_ofs_gate ofs_hold vss sg13_lv_nmos w=1.5u l=0.5u
* dummy at vrefo while the share is off, so that its gate tunnels little into a hold near 0 V
xshare_ofs_off share_ofs_off share_ofs_on vrefo vss trim_dac_inv
xso_dn ofs_hold share_ofs_off ofs_hold vss sg13_lv_nmos w=0.3u l=0.13u

* share switch to the gain hold
* two short nmos in series under a bootstrapped gate. A long nmos, which still passes
* 0.45 V at ss_cold from a gate at vdd, leaks 50 pA into a hold at 0.1 V at ff_hot; the
* short pair under cs plus about 1 V leaks 7 pA there and passes every level at ss_cold
xsg_boost share_gain_gate cs share_gain_on share_gain_full phi1 count vdd vss trim_dac_boost
xsg_n1 cs share_gain_gate gain_mid vss sg13_lv_nmos w=0.6u l=0.13u
xsg_n2 gain_mid share_gain_gate gain_hold vss sg13_lv_nmos w=0.6u l=0.13u
xsg_dn gain_hold share_gain_off gain_hold vss sg13_lv_nmos w=0.3u l=0.13u

* diffusion trim
* each fF of junction that a hold carries beyond cs lowers its step by 0.34 LSB, about 0.06 LSB
* for each 0.1 um of width here. They balance the sample switches' junctions on cs and the
* charge of each share's gate drive, so that the step lies midway between ss_cold and ff_hot
xjs cs vss cs vss sg13_lv_nmos w=0.15u l=0.13u
xjo ofs_hold vss ofs_hold vss sg13_lv_nmos w=2.1u l=0.13u
xjg gain_hold vss gain_hold vss sg13_lv_nmos w=5.35u l=0.13u

* iso_ofs, 50 fF on the gate side
xio_n ofs_hold iso_on ofs_gate vss sg13_lv_nmos w=0.3u l=0.13u
xio_p ofs_hold iso_off ofs_gate vrefh sg13_lv_pmos w=0.3u l=0.13u
xio_gn ofs_gate iso_off ofs_gate vss sg13_lv_nmos w=0.15u l=0.13u
xio_gp ofs_gate iso_on ofs_gate vrefh sg13_lv_pmos w=0.15u l=0.13u
xio_c ofs_gate vss cap_cmim w=5.73u l=5.73u

* iso_gain, 50 fF on the gate side
xig_n gain_hold iso_on gain_gate vss sg13_lv_nmos w=0.3u l=0.13u
xig_p gain_hold iso_off gain_gate vrefh sg13_lv_pmos w=0.3u l=0.13u
xig_gn gain_gate iso_off gain_gate vss sg13_lv_nmos w=0.15u l=0.13u
xig_gp gain_gate iso_on gain_gate vrefh sg13_lv_pmos w=0.15u l=0.13u
xig_c gain_gate vss cap_cmim w=5.73u l=5.73u

* wire loads
xw_cs cs vss cparasitic c=2f
xw_ofs ofs_hold vss cparasitic c=2f
xw_gain gain_hold vss cparasitic c=2f
xw_ofs_gate ofs_gate vss cparasitic c=5f
xw_gain_gate gain_gate vss cparasitic c=5f

.ends trim_dac

.subckt trim_dac_negoff gate on vdd vrefh vss
* on: xpass joins the gate to a, at vdd. off: a falls and xpass pulls the gate down towards the
* threshold of xpass; xpass is then cut off, and the capacitor, whose far plate k falls from vdd,
* takes the gate below vss, to -0.24 V at ss_cold, -0.35 V at tt and -0.49 V at ff_hot (dac bench).
* The gate then touches only the capacitor, the share's gate oxide and the drain of xpass, p+
* in a well at vdd, so no junction forward-biases and it keeps its level between refreshes
xon_n on_n on vdd vss trim_dac_inv
* slow chain of 1 um long inverters: the gate has fallen near the threshold of xpass before d2
* cuts xpass off, and xpass is off before k falls; with 0.5 um the gate was still at 0.8 V when
* xpass was cut off at ss_cold
xd1n d1 on vss vss sg13_lv_nmos w=0.15u l=1u
xd1p d1 on vdd vdd sg13_lv_pmos w=0.15u l=1u
xd2n d2 d1 vss vss sg13_lv_nmos w=0.15u l=1u
xd2p d2 d1 vdd vdd sg13_lv_pmos w=0.15u l=1u
xd3n d3 d2 vss vss sg13_lv_nmos w=0.15u l=1u
xd3p d3 d2 vdd vdd sg13_lv_pmos w=0.15u l=1u
xd4n d4 d3 vss vss sg13_lv_nmos w=0.15u l=1u
xd4p d4 d3 vdd vdd sg13_lv_pmos w=0.15u l=1u
* k rises with on and falls with d4, so the capacitor lifts the gate before xpass drives it; a
* rises with d4 and falls with on
xk_n k_n on d4 vdd vss trim_dac_nor2
xk k k_n vdd vss trim_dac_inv
xa_n a_n on d4 vdd vss trim_dac_nand2
xa a a_n vdd vss trim_dac_inv
xpass gate pass_gate a vdd sg13_lv_pmos w=0.6u l=0.13u
* gate of xpass: low while a or d2 is high, else vrefh, which holds xpass off with at most
* vrefh plus 0.5 V across its oxide
xpg_a pass_mid a vrefh vrefh sg13_lv_pmos w=0.6u l=0.13u
xpg_d pass_gate d2 pass_mid vrefh sg13_lv_pmos w=0.6u l=0.13u
xpg_an pass_gate a vss vss sg13_lv_nmos w=0.3u l=0.13u
xpg_dn pass_gate d2 vss vss sg13_lv_nmos w=0.3u l=0.13u
* about 24 fF against some 10 fF of share gate and wiring
xkick gate k cap_cmim w=4u l=4u
xw_gate gate vss cparasitic c=1f
.ends trim_dac_negoff

.subckt trim_dac_inv out in supply vss
xn out in vss vss sg13_lv_nmos w=0.3u l=0.13u
xp out in supply supply sg13_lv_pmos w=0.6u l=0.13u
.ends trim_dac_inv

.subckt trim_dac_nand2 out a b vdd vss
xna out a mid vss sg13_lv_nmos w=0.6u l=0.13u
xnb mid b vss vss sg13_lv_nmos w=0.6u l=0.13u
xpa out a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpb out b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
.ends trim_dac_nand2

.subckt trim_dac_nor2 out a b vdd vss
xna out a vss vss sg13_lv_nmos w=0.3u l=0.13u
xnb out b vss vss sg13_lv_nmos w=0.3u l=0.13u
xpa mid a vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xpb out b mid vdd sg13_lv_pmos w=1.2u l=0.13u
.ends trim_dac_nor2

.subckt trim_dac_boost gate in on off empty hold vdd vss
* capacitor charged to vdd while off. Standing on cs, the gate follows the level at about 1 V
* above it. Thin oxide here sees at most vdd but for moments at the edges, up to 1.45 V at
* ff_hot (dac bench)
* the bottom plate is emptied on phi1 and while count holds the levels, when the gate is surely
* low, so that xlift and xempty are never on together between in and vss, and the plate does
* not float through acquisition
xcap boost lift cap_cmim w=5u l=5u
xcharge boost gate vdd boost sg13_lv_pmos w=0.3u l=0.13u
xempty lift empty vss vss sg13_lv_nmos w=0.3u l=0.13u
xempty_hold lift hold vss vss sg13_lv_nmos w=0.3u l=0.13u

* on: the capacitor stands on in and drives the gate
xdrive gate lower boost boost sg13_lv_pmos w=0.3u l=0.13u
xlift lift gate in vss sg13_lv_nmos w=0.3u l=0.13u
xlower lower on lift vss sg13_lv_nmos w=0.3u l=0.13u
xlower_follow lower gate lift vss sg13_lv_nmos w=0.3u l=0.13u $ keeps lower on lift where xlower stops, so xdrive sees no more than the capacitor
xraise lower on vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* off: the cascode keeps the boosted gate off the clearing device
xcascode gate vdd clear vss sg13_lv_nmos w=0.3u l=0.13u
xclear clear off vss vss sg13_lv_nmos w=0.3u l=0.13u

* wire loads
xw_boost boost vss cparasitic c=1f
xw_lift lift vss cparasitic c=1f
.ends trim_dac_boost
