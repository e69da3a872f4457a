* Known-answer case for benches/device_kinds.py: one allowed block and three findings
.subckt mixed a b vdd vss
xn a b vss vss sg13_lv_nmos w=0.3u l=0.13u $ allowed
xp a b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xc a vss cap_cmim w=5u l=5u
xr a b vss rppd w=0.5u l=10u
xw a vss cparasitic c=2f $ wire load
xh a b mixed_helper
xthick a b
+ vss vss sg13_hv_nmos w=0.6u l=0.45u
r1 a b 1k
.ends mixed

.subckt mixed_helper a b
xhp a b a b sg13_hv_pmos w=0.6u l=0.45u
xhn a b b b sg13_lv_nmos w=0.3u l=0.13u
.ends mixed_helper
