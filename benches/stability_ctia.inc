* integrator loop in integration, opened at the gate of m1

* bench supply, bias and reference
vctia_supply ctia_vdd 0 {vdd}
ictia_bp ctia_vbp 0 100n
xctia_bp ctia_vbp ctia_vbp ctia_vdd ctia_vdd sg13_lv_pmos w=2u l=2u
cctia_bp ctia_vbp 0 10p
ictia_bpc ctia_vbpc 0 12.5n
xctia_bpc ctia_vbpc ctia_vbpc ctia_vdd ctia_vdd sg13_lv_pmos w=0.15u l=6u
cctia_bpc ctia_vbpc 0 10p
vctia_refh ctia_vrefh 0 0.9
vctia_vth ctia_vth 0 {226*0.9/1024}
vctia_ac ctia_inject 0 dc 0 ac 1

* switches in the integrating state
vctia_on ctia_on 0 {vdd}
vctia_off ctia_off 0 0

xctia_dut ctia_vdd 0 ctia_hold ctia_vint ctia_vrefh ctia_vbp ctia_vbpc ctia_on ctia_on ctia_off ctia_off ctia_sum ctia_gate ctia

* comparator as the load of vint
xctia_cmp ctia_vdd 0 ctia_vint ctia_vth ctia_cmp ctia_vbp ctia_vbpc comparator

* the hold node behind m5 is high-impedance, so only its capacitance stays
cctia_m5 ctia_hold 0 5f

* dc path: cint has none, so a gigaohm sets the operating point with vint at the level of sum
rctia_dc ctia_vint ctia_sum 1g
lctia_break ctia_sum ctia_gate 1e9
cctia_break ctia_gate ctia_inject 1

.save v(ctia_sum)
* loop gain is -v(sum) with 1 V on the gate, so the phase of v(sum) at unity gain is the margin
.meas ac ctia_pm find vp(ctia_sum) when vdb(ctia_sum)=0 fall=1
.meas ac ctia_pm_deg param='57.29578*ctia_pm'

* starting levels for the operating point, with m1 diode-connected through rctia_dc
.nodeset v(ctia_vint)=0.45 v(ctia_sum)=0.45 v(ctia_gate)=0.45 v(xctia_dut.advance)=0.45 v(xctia_dut.drain)=0.45
+ v(xctia_cmp.out)=0 v(xctia_cmp.x)={vdd} v(ctia_cmp)=0
