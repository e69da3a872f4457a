* pulse one-shot, blanking and break-before-make switch drive for the integrator

.subckt rp_inv a y vdd vss
xmn y a vss vss sg13_lv_nmos w=0.3u l=0.13u
xmp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
.ends rp_inv

.subckt rp_nor2 a b y vdd vss
xmna y a vss vss sg13_lv_nmos w=0.3u l=0.13u
xmnb y b vss vss sg13_lv_nmos w=0.3u l=0.13u
xmpa m a vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmpb y b m vdd sg13_lv_pmos w=1.2u l=0.13u
.ends rp_nor2

.subckt rp_nand2 a b y vdd vss
xmna y a m vss sg13_lv_nmos w=0.6u l=0.13u
xmnb m b vss vss sg13_lv_nmos w=0.6u l=0.13u
xmpa y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmpb y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
.ends rp_nand2

* y = not (a and b or c)
.subckt rp_aoi21 a b c y vdd vss
xmna y a m vss sg13_lv_nmos w=0.6u l=0.13u
xmnb m b vss vss sg13_lv_nmos w=0.6u l=0.13u
xmnc y c vss vss sg13_lv_nmos w=0.3u l=0.13u
xmpa n a vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmpb n b vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmpc y c n vdd sg13_lv_pmos w=1.2u l=0.13u
.ends rp_aoi21

.subckt reset_path vdd vss cmp count full pulse count_late s_in s_int s_intb s_az vbn

* enable: acquisition and not full
xcountb count countb vdd vss rp_inv
xen countb full enable vdd vss rp_nor2

* one-shot latch, reset-dominant
* a new pulse is refused while enable is low, a started one runs out
xset cmp enable q setb vdd vss rp_aoi21
xq setb clear q vdd vss rp_nor2

* pulse width
* while q is high a switched sink of 2.5 vbn units discharges the timing node, which reaches
* the clear inverter in about 9 ns at tt; the pull-up restores it in about 1 ns once q falls,
* which holds clear until setb is high, so the latch never sees a runt reset. The switch on q
* is minimum size, so q carries little gate and the timing node stays within the supply
* (doc/failures/oneshot_timing_device_energy.md).
xmwn width q wsrc vss sg13_lv_nmos w=0.3u l=0.13u
xmwb wsrc wbias vss vss sg13_lv_nmos w=2.5u l=2u $ two and a half vbn units
* the filter keeps the step of wsrc at every pulse off the shared vbn line
xrwb vbn wbias vss rppd w=0.5u l=300u b=13
xcwb wbias vss cap_cmim w=8u l=8u
xmwp width q vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xcw vss width vss vss sg13_lv_nmos w=0.5u l=1u
* the long pull-down stack limits the crowbar current while the timing node falls slowly
xclearp clear width vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xclearn clear width clear_stack vss sg13_lv_nmos w=0.3u l=0.13u
xclears clear_stack vdd vss vss sg13_lv_nmos w=0.15u l=2u

* counter clock
xpulse1 q pulsen vdd vss rp_inv
xpulse2 pulsen pulse vdd vss rp_inv

* switch drive
* s_int falls at once when a pulse starts or enable drops, and rises over about 0.3 ns
* through its weak pull-up; s_rst closes with it, and s_az follows as its inverse
xenb enable enableb vdd vss rp_inv
xintn1 s_int q vss vss sg13_lv_nmos w=0.3u l=0.13u
xintn2 s_int enableb vss vss sg13_lv_nmos w=0.3u l=0.13u
xintp1 s_int_mid q vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xintp2 s_int enableb s_int_mid vdd sg13_lv_pmos w=0.3u l=0.5u
* the weak pull-down lets s_az fall over about 0.3 ns, which orders s_az against s_int
xazp s_az s_int vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xazn s_az s_int vss vss sg13_lv_nmos w=0.3u l=0.5u

xintb s_int s_intb vdd vss rp_inv

* s_in opens with the pulse and closes once s_az has fallen
xin s_az enable q s_in vdd vss rp_aoi21

* count_late, both edges at least 15 ns behind count, through the slow inverter
xmln countslow count vss vss sg13_lv_nmos w=0.15u l=12u
xmlp countslow count vdd vdd sg13_lv_pmos w=0.15u l=3u
xcl vss countslow vss vss sg13_lv_nmos w=3u l=3u
xl1 countslow count_late vdd vss rp_inv
.ends reset_path
