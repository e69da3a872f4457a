reset path timing: switch order, states when blanked, pulse width and count_late

.include ../circuits/ptat_bias.sp
.include ../circuits/ctia.sp
.include ../circuits/reset_path.sp

vsupply vdd 0 {vdd}

* acquisition from 100 ns to 1 us, with full rising inside the fourth pulse
vcount count_source 0 pwl(0 0 100n 0 101n {vdd} 1000n {vdd} 1001n 0)
rcount count_source count 100
vfull full_source 0 pwl(0 0 693n 0 694n {vdd} 1100n {vdd} 1101n 0)
rfull full_source full 100

* four comparator pulses 130 ns apart, then one each while full is high and count is low
vcmp cmp_source 0 pwl(0 0
+ 300n 0 301n {vdd} 305n {vdd} 306n 0
+ 430n 0 431n {vdd} 435n {vdd} 436n 0
+ 560n 0 561n {vdd} 565n {vdd} 566n 0
+ 690n 0 691n {vdd} 695n {vdd} 696n 0
+ 820n 0 821n {vdd} 825n {vdd} 826n 0
+ 1200n 0 1201n {vdd} 1205n {vdd} 1206n 0)
rcmp cmp_source cmp 100

* the timing node's sink takes its current from the real bias
xbias vdd 0 vbp vbn vbl vbpc ptat_bias
xwbp vbp 0 cparasitic c=10f
xwbn vbn 0 cparasitic c=5f

* the integrator as the switches' load, with 1.04 uA into the hold node
vrefh vrefh_source 0 0.9
rrefh vrefh_source vrefh 1k
crefh vrefh 0 100p
ihold 0 hold 1.04u
xctia vdd 0 hold vint vrefh vbp vbpc s_in s_int s_intb s_az sum sum ctia

xreset vdd 0 cmp count full pulse count_late s_in s_int s_intb s_az vbn reset_path

* counter inputs
cpulse pulse 0 5f
xwpulse pulse 0 cparasitic c=5f
ccount_late count_late 0 5f

.control
set noaskquit
save v(vdd) v(cmp) v(count) v(count_late) v(pulse) v(s_in) v(s_int) v(s_intb) v(s_az)
+ v(xreset.width) v(xreset.clear)
tran 0.05n 1.4u
let half = mean(v(vdd)) / 2

* edges of the second pulse
meas tran t_cmp when v(cmp)=$&half rise=1 td=420n
meas tran t_in_open when v(s_in)=$&half fall=1 td=420n
meas tran t_int_open when v(s_int)=$&half fall=1 td=420n
meas tran t_intb_open when v(s_intb)=$&half rise=1 td=420n
meas tran t_az_close when v(s_az)=$&half rise=1 td=420n
meas tran t_az_open when v(s_az)=$&half fall=1 td=420n
meas tran t_int_close when v(s_int)=$&half rise=1 td=420n
meas tran t_intb_close when v(s_intb)=$&half fall=1 td=420n
meas tran t_in_close when v(s_in)=$&half rise=1 td=420n
meas tran t_pulse_rise when v(pulse)=$&half rise=1 td=420n
meas tran t_pulse_fall when v(pulse)=$&half fall=1 td=420n
meas tran clear_threshold_v find v(xreset.width) when v(xreset.clear)=$&half rise=1 td=420n

let start_in_int_ns = (t_int_open - t_in_open) * 1e9
let start_int_intb_ns = (t_intb_open - t_int_open) * 1e9
let start_intb_az_ns = (t_az_close - t_intb_open) * 1e9
let end_az_int_ns = (t_int_close - t_az_open) * 1e9
let end_int_intb_ns = (t_intb_close - t_int_close) * 1e9
let end_intb_in_ns = (t_in_close - t_intb_close) * 1e9
let open_delay_ns = (t_in_open - t_cmp) * 1e9
let width_ns = (t_pulse_fall - t_pulse_rise) * 1e9

* full high after the pulse in which it rose, with a blanked comparator pulse
meas tran in_full find v(s_in) at=950n
meas tran int_full find v(s_int) at=950n
meas tran intb_full find v(s_intb) at=950n
meas tran az_full find v(s_az) at=950n
meas tran pulse_full max v(pulse) from=750n to=1000n
let full_wrong = (in_full lt half) + (int_full gt half) + (intb_full lt half) + (az_full lt half) + (pulse_full gt half)

* no pulse outside the four accepted ones while count is high
meas tran pulse_before max v(pulse) from=0 to=295n
meas tran pulse_gap1 max v(pulse) from=330n to=425n
meas tran pulse_gap2 max v(pulse) from=460n to=555n
meas tran pulse_gap3 max v(pulse) from=590n to=685n
let extra_pulses = (pulse_before gt half) + (pulse_gap1 gt half) + (pulse_gap2 gt half) + (pulse_gap3 gt half)

* count low, with a blanked comparator pulse
meas tran in_low find v(s_in) at=1350n
meas tran int_low find v(s_int) at=1350n
meas tran intb_low find v(s_intb) at=1350n
meas tran az_low find v(s_az) at=1350n
meas tran pulse_low max v(pulse) from=1050n to=1400n
let count_low_wrong = (in_low lt half) + (int_low gt half) + (intb_low lt half) + (az_low lt half) + (pulse_low gt half)

* count_late on both edges of count
meas tran t_count_rise when v(count)=$&half rise=1
meas tran t_late_rise when v(count_late)=$&half rise=1
meas tran t_count_fall when v(count)=$&half fall=1
meas tran t_late_fall when v(count_late)=$&half fall=1
let late_rise_ns = (t_late_rise - t_count_rise) * 1e9
let late_fall_ns = (t_late_fall - t_count_fall) * 1e9

print start_in_int_ns start_int_intb_ns start_intb_az_ns
print end_az_int_ns end_int_intb_ns end_intb_in_ns
print open_delay_ns width_ns clear_threshold_v
print full_wrong count_low_wrong extra_pulses
print late_rise_ns late_fall_ns
rusage time
.endc
.end
