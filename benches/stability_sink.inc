* dark-sink regulation loop, opened at the amplifier input that src feeds back to
* sense takes src through a buffer and a 1e9 s filter, and the ac test voltage in series. an inductor
* of 1e9 H from src with 1 F to the source left the ac solution off by tens of db at some corners
.include ../circuits/ptat_bias.sp
.include ../circuits/input_rgc.sp

* bench supply and bias
vsink_supply sink_vdd 0 {vdd}
isink_bp sink_vbp 0 100n
xsink_bp sink_vbp sink_vbp sink_vdd sink_vdd sg13_lv_pmos w=2u l=2u
isink_bn sink_vdd sink_vbn 100n
xsink_bn sink_vbn sink_vbn 0 0 sg13_lv_nmos w=1u l=2u
vsink_vdet sink_vdet 0 0.9

* working det level
* a copy of the input block sets it. in the trimmed dark state the detector, its 1 mohm and the sink
* leave m5 the 44 nA (32 counts) of the dark reading, so the copy is fed that current alone
xsink_det_bias sink_vdd 0 sink_det_vbp sink_det_vbn sink_det_vbl sink_det_vbpc ptat_bias
isink_residual sink_vdet sink_det_level 44n
xsink_det_input sink_vdd 0 sink_det_level sink_det_hold sink_det_vbp sink_det_vbn sink_det_vbl input_rgc
rsink_det_hold sink_det_hold sink_det_sum 10k
vsink_det_sum sink_det_sum 0 0.45
esink_det sink_hold 0 sink_det_level 0 1

* offset levels of codes 0, 511 and 1023
vsink_ofs0 sink_ofs0 0 0
vsink_ofs511 sink_ofs511 0 0.249512
vsink_ofs1023 sink_ofs1023 0 0.499512

* code 0, 15 pF detector
isink_det1 sink_vdet sink_det1 5u
rsink_det1 sink_det1 sink_vdet 1meg
csink_det1 sink_det1 sink_vdet 15p
rsink_hold1 sink_det1 sink_hold 10k
xsink1 sink_vdd 0 sink_det1 sink_ofs0 sink_vbp sink_vbn sink_sense1 sink_src1 dark_sink_loop
esink_copy1 sink_copy1 0 sink_src1 0 1
rsink_filter1 sink_copy1 sink_level1 1g
csink_filter1 sink_level1 0 1
vsink_inject1 sink_sense1 sink_level1 dc 0 ac 1

* code 0, 1 pF detector
isink_det2 sink_vdet sink_det2 5u
rsink_det2 sink_det2 sink_vdet 1meg
csink_det2 sink_det2 sink_vdet 1p
rsink_hold2 sink_det2 sink_hold 10k
xsink2 sink_vdd 0 sink_det2 sink_ofs0 sink_vbp sink_vbn sink_sense2 sink_src2 dark_sink_loop
esink_copy2 sink_copy2 0 sink_src2 0 1
rsink_filter2 sink_copy2 sink_level2 1g
csink_filter2 sink_level2 0 1
vsink_inject2 sink_sense2 sink_level2 dc 0 ac 1

* code 511, 15 pF detector
isink_det3 sink_vdet sink_det3 5u
rsink_det3 sink_det3 sink_vdet 1meg
csink_det3 sink_det3 sink_vdet 15p
rsink_hold3 sink_det3 sink_hold 10k
xsink3 sink_vdd 0 sink_det3 sink_ofs511 sink_vbp sink_vbn sink_sense3 sink_src3 dark_sink_loop
esink_copy3 sink_copy3 0 sink_src3 0 1
rsink_filter3 sink_copy3 sink_level3 1g
csink_filter3 sink_level3 0 1
vsink_inject3 sink_sense3 sink_level3 dc 0 ac 1

* code 511, 1 pF detector
isink_det4 sink_vdet sink_det4 5u
rsink_det4 sink_det4 sink_vdet 1meg
csink_det4 sink_det4 sink_vdet 1p
rsink_hold4 sink_det4 sink_hold 10k
xsink4 sink_vdd 0 sink_det4 sink_ofs511 sink_vbp sink_vbn sink_sense4 sink_src4 dark_sink_loop
esink_copy4 sink_copy4 0 sink_src4 0 1
rsink_filter4 sink_copy4 sink_level4 1g
csink_filter4 sink_level4 0 1
vsink_inject4 sink_sense4 sink_level4 dc 0 ac 1

* code 1023, 15 pF detector
isink_det5 sink_vdet sink_det5 5u
rsink_det5 sink_det5 sink_vdet 1meg
csink_det5 sink_det5 sink_vdet 15p
rsink_hold5 sink_det5 sink_hold 10k
xsink5 sink_vdd 0 sink_det5 sink_ofs1023 sink_vbp sink_vbn sink_sense5 sink_src5 dark_sink_loop
esink_copy5 sink_copy5 0 sink_src5 0 1
rsink_filter5 sink_copy5 sink_level5 1g
csink_filter5 sink_level5 0 1
vsink_inject5 sink_sense5 sink_level5 dc 0 ac 1

* code 1023, 1 pF detector
isink_det6 sink_vdet sink_det6 5u
rsink_det6 sink_det6 sink_vdet 1meg
csink_det6 sink_det6 sink_vdet 1p
rsink_hold6 sink_det6 sink_hold 10k
xsink6 sink_vdd 0 sink_det6 sink_ofs1023 sink_vbp sink_vbn sink_sense6 sink_src6 dark_sink_loop
esink_copy6 sink_copy6 0 sink_src6 0 1
rsink_filter6 sink_copy6 sink_level6 1g
csink_filter6 sink_level6 0 1
vsink_inject6 sink_sense6 sink_level6 dc 0 ac 1

* batch ngspice saves nothing for a measure written with vdb or vp, so the nodes are saved by name
.save v(sink_src1) v(sink_src2) v(sink_src3) v(sink_src4) v(sink_src5) v(sink_src6)

* loop gain is -v(src) with 1 V on sense, so the phase of v(src) at unity gain is the margin
* at code 0 the amplifier holds the sink off and the loop gain stays below unity, so code 0 sets no margin.
* a code 0 loop that reaches unity gain fails the figure outright
.meas ac sink_peak1 max vdb(sink_src1)
.meas ac sink_peak2 max vdb(sink_src2)
.meas ac sink_pm3 find vp(sink_src3) when vdb(sink_src3)=0 fall=1
.meas ac sink_pm4 find vp(sink_src4) when vdb(sink_src4)=0 fall=1
.meas ac sink_pm5 find vp(sink_src5) when vdb(sink_src5)=0 fall=1
.meas ac sink_pm6 find vp(sink_src6) when vdb(sink_src6)=0 fall=1
.meas ac sink_code0_db param='max(sink_peak1,sink_peak2)'
.meas ac sink_pm_deg param='sink_code0_db < 0 ? 57.29578*min(min(sink_pm3,sink_pm4),min(sink_pm5,sink_pm6)) : -180'
