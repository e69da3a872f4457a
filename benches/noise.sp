temporal noise of a reading, an estimate from .noise with kTC terms added by hand
.include ../circuits/ptat_bias.sp
.include ../circuits/input_rgc.sp
.include ../circuits/dark_sink.sp
.include ../circuits/comparator.sp

* this is an estimate: ngspice has no periodic noise analysis, so the clocked parts are taken
* at their operating points and the sampled kTC terms are added in the control section
* klu breaks .noise, so the sparse solver is chosen
.option sparse
.param signal=100n

vsupply vdd 0 {vdd}
bkelvin kelvin 0 v=temper+273.15

* detector and input block
* the detector's own noise is left out: its currents are ideal and its resistor is noiseless
xbias vdd 0 vbp vbn vbl vbpc ptat_bias
vdetector detector 0 0.9
idetector detector det {5u+signal}
rdetector detector det 1meg noisy=0
cdetector detector det 15p
xinput vdd 0 det hold vbp vbn vbl input_rgc

* integrator input as a virtual ground, its current read out as a voltage
vsum hold 0 0.45
hcurrent current 0 vsum 1

* dark sink, its offset level trimmed in the control section to the 44 nA residual of the dark reading
xsink vdd 0 det ofs_gate vbp vbn dark_sink
vlevel ofs_gate 0 dc 0.35 ac 1

* comparator at gain code 226 against vrefh 0.9 v, vint moved to the trip point in the control section
xcompare_bias vdd 0 compare_vbp compare_vbn compare_vbl compare_vbpc ptat_bias
vthreshold threshold 0 0.198633
vint vint 0 dc 0.198633 ac 1
xcompare vdd 0 vint threshold cmp compare_vbp compare_vbpc comparator

.control
* a count is cint (vrefh - vth) = 133 fC, and tacq = 96 us. the integrator carries the net signal
* and the 44 nA residual of the dark reading
let tacq = 96u
let swing = 0.70
let cint = 190f
let hold = 1.5p
let count = cint*swing
let points = 50

* the current into the integrator is weighted by the acquisition window, tacq^2 sinc^2 up to 5/tacq
* and its mean 1/(2 pi^2 f^2) above, where the log sweep cannot follow the ripple. the sweep starts
* at 1 hz, which bounds the 1/f part of the sink amplifier, the largest term.
* the offset hold moves the sink, and the gain hold the swing, for a whole frame. cint is sampled
* at every reset, and so is the comparator, whose slow noise adds coherently over the reads
* (acquisition window) and fast noise as independent samples

* 100 nA net
alterparam signal=100n
reset

* offset level by newton steps on the 66 kohm of the sink
let level = 0.35
repeat 6
op
let level = level + (i(vsum) - 44n - 100n)*66e3
alter vlevel dc = $&level
end

* vint where cmp crosses half the supply
dc vint 0.18 0.22 0.0005
let half = v(vdd)[0]/2
meas dc trip_100n when v(cmp)=$&half cross=1
alter vint dc = $&trip_100n

op
let reads = i(vsum)*tacq/count
let kt = boltz*v(kelvin)
set reads = "$&reads"
set kt = "$&kt"

* sink loop and input block
noise v(current) vlevel dec 50 1 1g
setplot previous
let f = frequency
let above = f gt 5/tacq
let window = (1-above)*(sin(pi*f*tacq)/(pi*f))^2 + above/(2*(pi*f)^2)
let current = sqrt(mean(onoise_spectrum^2*window*f*ln(10)/points)*length(f))/count
let transfer = onoise_spectrum[0]/inoise_spectrum[0]
let offset = sqrt($kt/hold)*transfer*tacq/count
set current = "$&current"
set offset = "$&offset"

* comparator, input-referred through its own low-frequency gain
noise v(cmp) vint dec 50 1 1g
setplot previous
let f = frequency
let gain = onoise_spectrum[0]/inoise_spectrum[0]
let above = f gt 5/tacq
let window = (1-above)*(sin(pi*f*tacq)/(pi*f*tacq))^2 + above/(2*(pi*f*tacq)^2)
let compare_100n_counts = sqrt(mean((onoise_spectrum/gain)^2*($reads^2*window + $reads)*f*ln(10)/points)*length(f))/swing

* sum
let gain_hold_100n_counts = $reads*sqrt($kt/hold)/swing
let cint_100n_counts = sqrt($reads*$kt/cint)/swing
let noise_100n_counts = sqrt($current^2 + $offset^2 + gain_hold_100n_counts^2 + cint_100n_counts^2 + compare_100n_counts^2)
echo "reads_100n = $reads"
echo "current_100n_counts = $current"
echo "offset_hold_100n_counts = $offset"
print gain_hold_100n_counts cint_100n_counts compare_100n_counts noise_100n_counts

* 1.00 uA net
alterparam signal=1u
reset

* offset level by newton steps on the 66 kohm of the sink
let level = 0.35
repeat 6
op
let level = level + (i(vsum) - 44n - 1u)*66e3
alter vlevel dc = $&level
end

* vint where cmp crosses half the supply
dc vint 0.18 0.22 0.0005
let half = v(vdd)[0]/2
meas dc trip_1u when v(cmp)=$&half cross=1
alter vint dc = $&trip_1u

op
let reads = i(vsum)*tacq/count
let kt = boltz*v(kelvin)
set reads = "$&reads"
set kt = "$&kt"

* sink loop and input block
noise v(current) vlevel dec 50 1 1g
setplot previous
let f = frequency
let above = f gt 5/tacq
let window = (1-above)*(sin(pi*f*tacq)/(pi*f))^2 + above/(2*(pi*f)^2)
let current = sqrt(mean(onoise_spectrum^2*window*f*ln(10)/points)*length(f))/count
let transfer = onoise_spectrum[0]/inoise_spectrum[0]
let offset = sqrt($kt/hold)*transfer*tacq/count
set current = "$&current"
set offset = "$&offset"

* comparator, input-referred through its own low-frequency gain
noise v(cmp) vint dec 50 1 1g
setplot previous
let f = frequency
let gain = onoise_spectrum[0]/inoise_spectrum[0]
let above = f gt 5/tacq
let window = (1-above)*(sin(pi*f*tacq)/(pi*f*tacq))^2 + above/(2*(pi*f*tacq)^2)
let compare_1u_counts = sqrt(mean((onoise_spectrum/gain)^2*($reads^2*window + $reads)*f*ln(10)/points)*length(f))/swing

* sum
let gain_hold_1u_counts = $reads*sqrt($kt/hold)/swing
let cint_1u_counts = sqrt($reads*$kt/cint)/swing
let noise_1u_counts = sqrt($current^2 + $offset^2 + gain_hold_1u_counts^2 + cint_1u_counts^2 + compare_1u_counts^2)
echo "reads_1u = $reads"
echo "current_1u_counts = $current"
echo "offset_hold_1u_counts = $offset"
print gain_hold_1u_counts cint_1u_counts compare_1u_counts noise_1u_counts
.endc

.end
