* Known-answer case for benches/device_kinds.py: a block file without its subcircuit
.subckt other a b
xn a b b b sg13_lv_nmos w=0.3u l=0.13u
.ends other
