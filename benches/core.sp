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
* the comparator's own supply, for its static current and its energy a count
vcompare vdd_compare 0 {vdd}
xcmp vdd_compare 0 vint gain cmp vbp vbpc comparator
xreset vdd 0 cmp count full pulse count_late s_in s_int s_intb s_az vbn reset_path

* counter inputs and wire loads of the long nets
cpulse pulse 0 5f
ccount_late count_late 0 5f
xwbp vbp 0 cparasitic c=10f
xwbn vbn 0 cparasitic c=5f
xwdet det 0 cparasitic c=10f
xwpulse pulse 0 cparasitic c=5f

* step guard: a capacitor on a node of its own whose charge bends while the comparator's
* decision node, its first inverter, cmp or the clear inverter of the one-shot pass through
* their middle range, so that no step jumps into a decision or the end of a pulse
bguard guard 0 v = tanh((v(xcmp.out)-{vdd/2})/0.25) + tanh((v(xcmp.x)-{vdd/2})/0.3)
+ + tanh((v(cmp)-{vdd/2})/0.3) + tanh((v(xreset.clear)-{vdd/2})/0.15)
cguard guard 0 30p

.control
set noaskquit
set wr_singlescale
option klu

* offset level that leaves 44 nA of the dark current, in the reset state before count rises
dc vofs 0.20 0.50 0.002
meas dc level when i(vnet)=44n fall=1
alter vofs dc = $&level

* each run starts from the reset state; the post script skips the first periods and reads
* the rest, so the lengths only need to hold enough periods at the slowest corner
alter idet dc = 5.0e-6
tran 5n 30u 0 5n
wrdata core_44n.txt v(pulse) i(vnet) v(vbp) v(vbn) v(vint) v(gain) i(vcompare) v(cmp)

alter idet dc = 5.1e-6
tran 2n 14u 0 5n
wrdata core_144n.txt v(pulse) i(vnet) v(vbp) v(vbn) v(vint) v(gain) i(vcompare) v(cmp)

alter idet dc = 6.0e-6
tran 0.5n 2.4u 0 2n
wrdata core_1u.txt v(pulse) i(vnet) v(vbp) v(vbn) v(vint) v(gain) i(vcompare) v(cmp)

alter idet dc = 6.376e-6
tran 0.5n 1.8u 0 2n
let vsd = v(det) - v(hold_in)
wrdata core_1u4.txt v(pulse) i(vnet) v(vbp) v(vbn) v(vint) v(gain) i(vcompare) vsd
rusage time
.endc
.end
