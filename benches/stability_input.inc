* input_rgc loop and over-trim recovery
.include ../circuits/ptat_bias.sp
.include ../circuits/input_rgc.sp

* bias
* the copies take vbp and vbn from bench diodes fed by unit mirrors of ptat_bias, because a hundred
* gates tied straight to ptat_bias keep gmin stepping from finding the operating point at ss_cold.
* vbl has only the five sinks of each copy on it and is taken straight from ptat_bias
xbias_input vdd 0 vbp_ptat_input vbn_ptat_input vbl_input vbpc_input ptat_bias
cvbp_ptat_input vbp_ptat_input vdd 2p
cvbn_ptat_input vbn_ptat_input 0 0.5p
xmirror_p_input vbn_input vbp_ptat_input vdd vdd sg13_lv_pmos w=2u l=2u
xdiode_n_input vbn_input vbn_input 0 0 sg13_lv_nmos w=1u l=2u
xmirror_n_input vbp_input vbn_ptat_input 0 0 sg13_lv_nmos w=1u l=2u
xdiode_p_input vbp_input vbp_input vdd vdd sg13_lv_pmos w=2u l=2u

* detector and integrator input
vdet_input vdet_input 0 0.9
vsum_input sum_input 0 0.45

* offset reference servo
* a high-gain bench source sets a sink's ofs_gate in the operating point so that a chosen current
* results. its 1 GF capacitor holds that level through the ac analysis, and the error is cut in the
* transient, where its gain of 1e8 would keep the solver from converging. the tanh keeps ofs_gate
* within 0.16 to 0.56 V, because above the sink amplifier's input range the sink turns off again
.subckt input_ofs_servo level error
bdrive drive 0 v=0.36 + 0.2*tanh(v(error)/0.2)
rdrive drive level 1
cservo level 0 1e9
.ends input_ofs_servo

* loop copy opened at g5
* the real dark sink carries the detector current less iout, with its ofs_gate from the servo
.subckt input_loop_copy vdd vdet sum vbp vbn vbl inject return cdet=1p iout=45n
idetector vdet det 5u
rdetector vdet det 1meg
cdetector vdet det {cdet}
xsink vdd 0 det ofs_gate vbp vbn dark_sink
bservo_error error 0 v=time > 0 ? 0 : 1e4*(v(hold) - v(sum)) - {iout}*1e8
xservo ofs_gate error input_ofs_servo
xamplifier vdd 0 det return vbp vbl input_rgc_amplifier
lbreak return g5 1e9
cinject g5 inject 1
xcascode vdd det g5 hold input_rgc_cascode
chold hold 0 100f
rhold hold sum 10k
.ends input_loop_copy

vinject_input inject_input 0 dc 0 ac 1
xloop1_input vdd vdet_input sum_input vbp_input vbn_input vbl_input inject_input return1_input input_loop_copy cdet=1p iout=45n
xloop2_input vdd vdet_input sum_input vbp_input vbn_input vbl_input inject_input return2_input input_loop_copy cdet=15p iout=45n
xloop3_input vdd vdet_input sum_input vbp_input vbn_input vbl_input inject_input return3_input input_loop_copy cdet=1p iout=1.4u
xloop4_input vdd vdet_input sum_input vbp_input vbn_input vbl_input inject_input return4_input input_loop_copy cdet=15p iout=1.4u

* over-trimmed frame
* the sink runs 0.1 uA under the detector, 0.48 uA over it from 10 us to 110 us, then 0.1 uA under again.
* a replica sink on a copy of det sets the over-trim level 0.58 uA above the operating point
voverdrive_input overdrive_input 0 pwl(0 0 10u 0 10.001u 1 110u 1 110.001u 0)
idetector_input vdet_input det_input 5u
rdetector_input vdet_input det_input 1meg
cdetector_input vdet_input det_input 15p
vsink_input det_input sink_det_input 0
xsink_input vdd 0 sink_det_input ofs_gate_input vbp_input vbn_input dark_sink
bofs_input ofs_gate_input 0 v=v(ofs_low_input) + (v(ofs_high_input) - v(ofs_low_input))*v(overdrive_input)
berror_low_input error_low_input 0 v=time > 0 ? 0 : 1e8*(i(vhold_input) - 0.1u)
xservo_low_input ofs_low_input error_low_input input_ofs_servo
ereplica_input replica_source_input 0 det_input 0 1
vreplica_input replica_source_input replica_det_input 0
xreplica_input vdd 0 replica_det_input ofs_high_input vbp_input vbn_input dark_sink
berror_high_input error_high_input 0 v=time > 0 ? 0 : 1e8*(i(vsink_input) + 0.58u - i(vreplica_input))
xservo_high_input ofs_high_input error_high_input input_ofs_servo
xrecovery_input vdd 0 det_input hold_input vbp_input vbn_input vbl_input input_rgc
vhold_input hold_input hold_load_input 0
chold_input hold_load_input 0 100f
rhold_input hold_load_input sum_input 10k

* microseconds since the sink returned below the detector current
bclock_input clock_input 0 v=1e6*(time - 110u)

.save v(return1_input) v(return2_input) v(return3_input) v(return4_input) i(vhold_input) v(clock_input)

.meas ac input_phase1_rad find vp(return1_input) when vdb(return1_input)=0
.meas ac input_phase2_rad find vp(return2_input) when vdb(return2_input)=0
.meas ac input_phase3_rad find vp(return3_input) when vdb(return3_input)=0
.meas ac input_phase4_rad find vp(return4_input) when vdb(return4_input)=0
.meas ac input_pm_deg param='57.29578*min(min(input_phase1_rad, input_phase2_rad), min(input_phase3_rad, input_phase4_rad))'

.meas tran recovery_us find v(clock_input) when i(vhold_input)=0.1u rise=1 from=110u
