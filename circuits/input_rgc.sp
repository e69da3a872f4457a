.subckt input_rgc vdd vss det hold vbp vbn vbl
* amplifier and m5 are separate subcircuits so that the stability testbench can open the loop at g5
xamplifier vdd vss det g5 vbp vbl input_rgc_amplifier
xcascode vdd det g5 hold input_rgc_cascode
.ends input_rgc

.subckt input_rgc_cascode vdd det g5 hold
xm5 hold g5 det vdd sg13_lv_pmos w=6u l=1u ng=2 $ vsg near 0.19 V at 45 nA and ff_hot, so the sense device stays saturated
.ends input_rgc_cascode

* each sink is one or two 1 um by 20 um devices on vbl, about 3.7 nA apiece at tt
.subckt input_rgc_amplifier vdd vss det g5 vbp vbl

* common-source sense and dominant pole
xsense g5 det vdd vdd sg13_lv_pmos w=24u l=2u ng=4 $ weak inversion at 7 nA holds det 0.25 V under vdd at ss_cold
xload g5 vbl vss vss sg13_lv_nmos w=2u l=20u ng=2
xpole g5 vdd cap_cmim w=34u l=34u $ 1.7 pF for 67 degrees at 15 pF and 45 nA

* g5 clamp
* det_copy repeats the working det level, and the replica is m5 scaled by 1/6, so the clamp sits where m5 would carry about 25 nA
xcopy det_copy det_copy vdd vdd sg13_lv_pmos w=12u l=2u ng=2 $ half the sense density at half its current
xreplica clamp_sense g5 det_copy vdd sg13_lv_pmos w=1u l=1u
xclamp_sink clamp_sense vbl vss vss sg13_lv_nmos w=1u l=20u
xclamp vss clamp_sense g5 vdd sg13_lv_pmos w=1u l=0.5u

* pull-down above det level
* boost_sense falls once det rises about 3 mV above its working level, where the sink outruns this copy of the sense device
xboost_sense boost_sense det vdd vdd sg13_lv_pmos w=13u l=2u ng=2 $ 1.1 times its sink at the working level
xboost_sink boost_sense vbl vss vss sg13_lv_nmos w=1u l=20u
xboost vss boost_sense g5 vdd sg13_lv_pmos w=1u l=0.5u

* det keeper for an over-trimmed frame
* keep_sense rises once det falls below its working level, and the mirrors return 240 times the excess to det,
* which holds det 20 to 26 mV low in an over-trimmed frame
xkeep_sense keep_sense det vdd vdd sg13_lv_pmos w=7u l=2u ng=2 $ 0.6 times its sink, as 0.7 left keep_sense 60 mV up and the keeper leaking at ff_hot
xkeep_sink keep_sense vbl vss vss sg13_lv_nmos w=1u l=20u
* short channels for the keep mirror, because a long nmos with 30 mV on its gate conducts 20 nA at ff_hot
xkeep_diode keep_sense keep_sense vss vss sg13_lv_nmos w=0.5u l=0.13u
xkeep_mirror keep_gate keep_sense vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xkeep_gate keep_gate keep_gate vdd vdd sg13_lv_pmos w=1u l=0.5u
xkeeper det keep_gate vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8
* the bleed holds keep_gate at vdd against the leakage of the nmos mirror
xbleed1 bleed_mid vbp vdd vdd sg13_lv_pmos w=0.5u l=2u
xbleed2 keep_gate vbp bleed_mid vdd sg13_lv_pmos w=0.5u l=2u

.ends input_rgc_amplifier
