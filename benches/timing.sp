reset path timing: pulse width and count_late delay

.include ../circuits/ptat_bias.sp
.include ../circuits/reset_path.sp

vsupply vdd 0 {vdd}

* count rises at 100 ns and falls at 5 us, comparator pulses every 130 ns through 100 ohm
vcount count_source 0 pwl(0 0 100n 0 101n {vdd} 5u {vdd} 5.001u 0)
rcount count_source count 100
vfull full_source 0 0
rfull full_source full 100
vcmp cmp_source 0 pulse(0 {vdd} 200n 1n 1n 3n 130n)
rcmp cmp_source cmp 100

* the timing node's sink takes its current from the real bias
xbias vdd 0 vbp vbn vbl vbpc ptat_bias
xwbn vbn 0 cparasitic c=5f
xreset vdd 0 cmp count full pulse count_late s_in s_int s_intb s_az vbn reset_path

* logic and switch loads
cpulse pulse 0 5f
ccount_late count_late 0 5f
cs_in s_in 0 2f
cs_int s_int 0 6f
cs_az s_az 0 3f

.tran 5n 6u
* edges are counted from 150 ns, after count has risen, so that a latch that the operating
* point leaves set (its pulse ends when count rises) is not taken for a comparator pulse
.meas tran width trig v(pulse) val={vdd/2} rise=4 td=150n targ v(pulse) val={vdd/2} fall=4 td=150n
.meas tran late_rise trig v(count) val={vdd/2} rise=1 targ v(count_late) val={vdd/2} rise=1
.meas tran late_fall trig v(count) val={vdd/2} fall=1 targ v(count_late) val={vdd/2} fall=1
.meas tran width_ns param='width*1e9'
.meas tran late_rise_ns param='late_rise*1e9'
.meas tran late_fall_ns param='late_fall*1e9'
.end
