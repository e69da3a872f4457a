core: integrator core periods and charge per count at four net currents

.include ../circuits/ptat_bias.sp
.include ../circuits/input_rgc.sp
.include ../circuits/dark_sink.sp
.include ../circuits/ctia.sp
.include ../circuits/comparator.sp
.include ../circuits/reset_path.sp

.param idark=5u gain_code=226

vsup vdd 0 {vdd}

* detector, returned to vdet
vdet vdet 0 0.9
idet vdet det {idark}
rdet vdet det 1meg
cdet det vdet 15p

* net current out of the input block into the integrator, for the sink level and the charge per count
vnet hold_in hold 0

* references through their source impedance, decoupled
vrefh vrefh_source 0 0.9
rrefh vrefh_source vrefh 1k
crefh vrefh 0 100p
vofs ofs_source 0 0.35
rofs ofs_source ofs_gate 10k
cofs ofs_gate 0 1.5p
vgain gain_source 0 {gain_code*0.9/1024}
rgain gain_source gain 10k
cgain gain 0 1.5p

* controls through 100 ohm, acquisition from 100 ns
vcount count_source 0 pwl(0 0 100n 0 101n {vdd})
rcount count_source count 100
vfull full_source 0 0
rfull full_source full 100

xbias vdd 0 vbp vbn vbl vbpc ptat_bias
xinput vdd 0 det hold_in vbp vbn vbl input_rgc
xsink vdd 0 det ofs_gate vbp vbn dark_sink
xctia vdd 0 hold vint vrefh vbp vbpc s_in s_int s_intb s_az sum sum ctia
xcmp vdd 0 vint gain cmp vbp vbpc comparator
xreset vdd 0 cmp count full pulse count_late s_in s_int s_intb s_az vbn reset_path

* counter inputs and wire loads of the long nets
cpulse pulse 0 5f
ccount_late count_late 0 5f
xwbp vbp 0 cparasitic c=10f
xwbn vbn 0 cparasitic c=5f
xwdet det 0 cparasitic c=10f
xwpulse pulse 0 cparasitic c=5f

.control
set noaskquit

* offset level that leaves 44 nA of the dark current, in the reset state before count rises
dc vofs 0.20 0.50 0.002
meas dc level when i(vnet)=44n fall=1
alter vofs dc = $&level

* 44 nA, 144 nA, 1.04 uA and 1.42 uA net; periods from the second pulse on
alter idet dc = 5.0e-6
tran 1n 15u 0 5n
meas tran t_a when v(pulse)=0.5 rise=2
meas tran t_b when v(pulse)=0.5 rise=4
meas tran i_net avg i(vnet) from=t_a to=t_b
let period_44n_ns = (t_b - t_a) / 2 * 1e9
let charge_44n_fc = i_net * (t_b - t_a) / 2 * 1e15
let current_44n_na = i_net * 1e9

alter idet dc = 5.1e-6
tran 1n 5.6u 0 5n
meas tran t_a when v(pulse)=0.5 rise=2
meas tran t_b when v(pulse)=0.5 rise=5
meas tran i_net avg i(vnet) from=t_a to=t_b
let period_144n_ns = (t_b - t_a) / 3 * 1e9
let charge_144n_fc = i_net * (t_b - t_a) / 3 * 1e15
let current_144n_na = i_net * 1e9

alter idet dc = 6.0e-6
tran 0.5n 1.35u 0 2n
meas tran t_a when v(pulse)=0.5 rise=3
meas tran t_b when v(pulse)=0.5 rise=8
meas tran i_net avg i(vnet) from=t_a to=t_b
meas tran t_cross when v(vint)=v(gain) fall=6
let half_vdd = mean(v(vdd)) / 2
meas tran t_cmp when v(cmp)=$&half_vdd rise=6
let period_1u_ns = (t_b - t_a) / 5 * 1e9
let charge_1u_fc = i_net * (t_b - t_a) / 5 * 1e15
let current_1u_na = i_net * 1e9
let delay_ns = (t_cmp - t_cross) * 1e9
meas tran vbp_low min v(vbp) from=t_a to=t_b
meas tran vbp_high max v(vbp) from=t_a to=t_b
meas tran vbn_low min v(vbn) from=t_a to=t_b
meas tran vbn_high max v(vbn) from=t_a to=t_b
let vbp_ripple_mv = (vbp_high - vbp_low) * 1e3
let vbn_ripple_mv = (vbn_high - vbn_low) * 1e3

alter idet dc = 6.376e-6
tran 0.5n 1.05u 0 2n
meas tran t_a when v(pulse)=0.5 rise=3
meas tran t_b when v(pulse)=0.5 rise=8
meas tran i_net avg i(vnet) from=t_a to=t_b
let vsd = v(det) - v(hold_in)
meas tran vsd_min min vsd from=t_a to=t_b
let period_1u4_ns = (t_b - t_a) / 5 * 1e9
let charge_1u4_fc = i_net * (t_b - t_a) / 5 * 1e15
let current_1u4_na = i_net * 1e9
let m5_vsd_min_mv = vsd_min * 1e3

* readings over 96 us at the nominal currents, from the measured charge per count
let n_dark = 96e-6 * 44e-9 / (tran1.charge_44n_fc * 1e-15)
let n_low = 96e-6 * 144e-9 / (tran2.charge_144n_fc * 1e-15)
let n_high = 96e-6 * 1.044e-6 / (tran3.charge_1u_fc * 1e-15)
let linearity_pct = abs((n_high - n_dark) / (10 * (n_low - n_dark)) - 1) * 100
let residual_1u4_pct = (charge_1u4_fc / tran2.charge_144n_fc - 1) * 100

print tran1.period_44n_ns tran1.charge_44n_fc tran1.current_44n_na
print tran2.period_144n_ns tran2.charge_144n_fc tran2.current_144n_na
print tran3.period_1u_ns tran3.charge_1u_fc tran3.current_1u_na tran3.delay_ns
print tran3.vbp_ripple_mv tran3.vbn_ripple_mv
print period_1u4_ns charge_1u4_fc current_1u4_na m5_vsd_min_mv
print linearity_pct residual_1u4_pct
rusage time
.endc
.end
