* pulse one-shot, blanking and ordered switch drive for the integrator

.subckt reset_path vdd vss cmp count full pulse count_late s_in s_int s_intb s_az vbn

* enable, acquisition and not full
xcountb_n countb count vss vss sg13_lv_nmos w=0.15u l=0.13u
xcountb_p countb count vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xenable_nc enable countb vss vss sg13_lv_nmos w=0.15u l=0.13u
xenable_nf enable full vss vss sg13_lv_nmos w=0.15u l=0.13u
xenable_pc enable_top countb vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xenable_pf enable full enable_top vdd sg13_lv_pmos w=0.15u l=0.13u

* set latch
* setb = not (cmp and enable or pulse), pulse = not (setb or clear)
* a new pulse is refused while enable is low, a started one runs out
* the pull-up on cmp is weak, so little current flows while cmp climbs through the gate
xset_nc setb cmp set_mid vss sg13_lv_nmos w=0.3u l=0.13u
xset_ne set_mid enable vss vss sg13_lv_nmos w=0.3u l=0.13u
xset_nq setb pulse vss vss sg13_lv_nmos w=0.15u l=0.13u
xset_pc set_top cmp vdd vdd sg13_lv_pmos w=0.15u l=0.3u
xset_pe set_top enable vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xset_pq setb pulse set_top vdd sg13_lv_pmos w=0.15u l=0.13u
xpulse_ns pulse setb vss vss sg13_lv_nmos w=0.15u l=0.13u
xpulse_nc pulse clear vss vss sg13_lv_nmos w=0.3u l=0.13u
xpulse_ps pulse_top setb vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xpulse_pc pulse clear pulse_top vdd sg13_lv_pmos w=0.45u l=0.13u

* pulse width
* s_az discharges the timing node from the end of the start sequence and restores it only
* after setb has risen, so the latch cannot be set again by its own clear. While blanked the
* node stays discharged and clear holds the latch reset.
xwidth_n width s_az width_src vss sg13_lv_nmos w=0.15u l=0.13u
xwidth_p width s_az vdd vdd sg13_lv_pmos w=0.15u l=0.13u
* one vbn unit, 100 nA at rest. The drain steps by about 0.7 V at each pulse, which kicked
* vbn by 11 mV, so the gate is fed through a device at zero vgs whose subthreshold resistance
* keeps the step on the sink's own gate. The gate rises by 40 to 65 mV during a pulse and the
* sink then carries 260 to 600 nA (450 nA at tt).
xwidth_sink width_src width_bias vss vss sg13_lv_nmos w=1u l=2u
xwidth_iso width_bias vbn vbn vss sg13_lv_nmos w=0.3u l=1u
* the long pull-down limits the crowbar current while the node falls slowly, and its gate
* is most of the timing capacitance. clear switches with width at 0.44, 0.55 and 0.68 V at
* ss_cold, tt and ff_hot, near half the supply, where the whole-pixel decks guard the step.
xclear_p clear width vdd vdd sg13_lv_pmos w=0.15u l=0.18u
xclear_n clear width vss vss sg13_lv_nmos w=0.15u l=2u

* s_in = not ((pulse or s_intb) and enable)
* S_in closes at once when enable falls, and opens for under 1 ns when enable rises
* the slow pull-down on pulse keeps the fall of s_in off the step in which the logic view's
* bridge reads pulse, where it made the Icarus shim report time reversal
xin_np s_in pulse in_mid vss sg13_lv_nmos w=0.15u l=0.6u
xin_nb s_in s_intb in_mid vss sg13_lv_nmos w=0.15u l=0.13u
xin_ne in_mid enable vss vss sg13_lv_nmos w=0.3u l=0.13u
xin_pp in_top pulse vdd vdd sg13_lv_pmos w=0.15u l=0.3u
xin_pb s_in s_intb in_top vdd sg13_lv_pmos w=0.15u l=0.3u
xin_pe s_in enable vdd vdd sg13_lv_pmos w=0.15u l=0.13u

* s_int = not (pulse or s_az)
* s_in falls on the same edge of pulse, and the long pull-down lets it go first
xint_np s_int pulse vss vss sg13_lv_nmos w=0.15u l=1u
xint_na s_int s_az vss vss sg13_lv_nmos w=0.15u l=0.13u
xint_pp int_top pulse vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xint_pa s_int s_az int_top vdd sg13_lv_pmos w=0.3u l=0.13u

* s_intb
* long devices keep the two halves of S_int 0.1 ns apart at ff_hot
xintb_n s_intb s_int vss vss sg13_lv_nmos w=0.15u l=1u
xintb_p s_intb s_int vdd vdd sg13_lv_pmos w=0.15u l=0.4u

* s_az = not ((setb or s_int) and enable)
* the pull-up that closes S_az in a pulse is fed from s_intb, not vdd, so s_az rises only
* after s_intb has risen
xaz_ns s_az setb az_mid vss sg13_lv_nmos w=0.15u l=0.13u
xaz_ni s_az s_int az_mid vss sg13_lv_nmos w=0.15u l=0.13u
xaz_ne az_mid enable vss vss sg13_lv_nmos w=0.15u l=0.13u
xaz_ps az_top setb s_intb vdd sg13_lv_pmos w=0.15u l=0.13u
xaz_pi s_az s_int az_top vdd sg13_lv_pmos w=0.15u l=0.13u
xaz_pe s_az enable vdd vdd sg13_lv_pmos w=0.15u l=0.13u

* count_late
* the slow inverter charges the large gates of the output inverter, 25 to 45 ns
xlate_sn count_slow count vss vss sg13_lv_nmos w=0.15u l=10u
xlate_sp count_slow count vdd vdd sg13_lv_pmos w=0.15u l=3u
xlate_n count_late count_slow vss vss sg13_lv_nmos w=1.5u l=3u
xlate_p count_late count_slow vdd vdd sg13_lv_pmos w=1.5u l=3u
.ends reset_path
