ptat_bias start-up after a 10 us supply ramp
.include ../circuits/ptat_bias.sp

vdd vdd 0 pwl(0 0 10u {vdd})
xbias vdd 0 vbp vbn vbl vbpc ptat_bias

* mirror gates of the other blocks
cvbp vbp vdd 2p
cvbn vbn 0 0.5p

* unit mirrors at mid-supply drains
vsense_p vdd source_p 0
xunit_p drain_p vbp source_p vdd sg13_lv_pmos w=2u l=2u
vdrain_p drain_p 0 0.6
xunit_n drain_n vbn 0 0 sg13_lv_nmos w=1u l=2u
vdrain_n drain_n 0 0.6
xunit_l drain_l vbl 0 0 sg13_lv_nmos w=1u l=20u
vdrain_l drain_l 0 0.6

.save i(vdd) i(vsense_p) i(vdrain_n) i(vdrain_l)

.control
tran 20n 60u

meas tran final_p find i(vsense_p) at=60u
meas tran final_n find i(vdrain_n) at=60u
meas tran final_l find i(vdrain_l) at=60u
meas tran final_supply find i(vdd) at=60u
let error_p = abs(i(vsense_p) - final_p) - 0.05*abs(final_p)
let error_n = abs(i(vdrain_n) - final_n) - 0.05*abs(final_n)
meas tran settle_p when error_p=0 fall=last
meas tran settle_n when error_n=0 fall=last
let error_l = abs(i(vdrain_l) - final_l) - 0.05*abs(final_l)
meas tran settle_l when error_l=0 fall=last

let settle_us = 1e6*max(max(settle_p, settle_n), settle_l)
* a bias that never started settles trivially on zero, so it is given the run length
if abs(final_p) < 20n
  let settle_us = 60
end
let pmos_na = 1e9*abs(final_p)
let nmos_na = 1e9*abs(final_n)
let line_na = 1e9*abs(final_l)
let bias_supply_na = 1e9*(abs(final_supply) - abs(final_p))
print settle_us pmos_na nmos_na line_na bias_supply_na
.endc

.end
