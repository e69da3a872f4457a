hold droop over 200 us between refreshes
.include ../circuits/ptat_bias.sp
.include ../circuits/input_rgc.sp
.include ../circuits/trim_dac.sp
.include ../circuits/dac_caps.sp
.include ../circuits/dark_sink.sp

* supply and bias
vsupply vdd 0 {vdd}
ibias_p vbp 0 100n
xbias_p vbp vbp vdd vdd sg13_lv_pmos w=2u l=2u
ibias_n vdd vbn 100n
xbias_n vbn vbn 0 0 sg13_lv_nmos w=1u l=2u

* references
vrefh_source refh_source 0 0.9
rrefh refh_source vrefh 1k
crefh vrefh 0 10p
vrefo_source refo_source 0 0.5
rrefo refo_source vrefo 1k
crefo vrefo 0 10p
vrefl_source refl_source 0 0
rrefl refl_source vrefl 1k
crefl vrefl 0 10p

* controls
vphi1 phi1_source 0 pwl(0n 0 1610n 0 1611n {vdd} 1689n {vdd} 1690n 0 1810n 0 1811n {vdd} 1889n {vdd} 1890n 0 2010n 0 2011n {vdd} 2089n {vdd} 2090n 0 2210n 0 2211n {vdd} 2289n {vdd} 2290n 0 2410n 0 2411n {vdd} 2489n {vdd} 2490n 0 2610n 0 2611n {vdd} 2689n {vdd} 2690n 0 2810n 0 2811n {vdd} 2889n {vdd} 2890n 0 3010n 0 3011n {vdd} 3089n {vdd} 3090n 0 3210n 0 3211n {vdd} 3289n {vdd} 3290n 0 3410n 0 3411n {vdd} 3489n {vdd} 3490n 0 101610n 0 101611n {vdd} 101689n {vdd} 101690n 0 101810n 0 101811n {vdd} 101889n {vdd} 101890n 0 102010n 0 102011n {vdd} 102089n {vdd} 102090n 0 102210n 0 102211n {vdd} 102289n {vdd} 102290n 0 102410n 0 102411n {vdd} 102489n {vdd} 102490n 0 102610n 0 102611n {vdd} 102689n {vdd} 102690n 0 102810n 0 102811n {vdd} 102889n {vdd} 102890n 0 103010n 0 103011n {vdd} 103089n {vdd} 103090n 0 103210n 0 103211n {vdd} 103289n {vdd} 103290n 0 103410n 0 103411n {vdd} 103489n {vdd} 103490n 0 201610n 0 201611n {vdd} 201689n {vdd} 201690n 0 201810n 0 201811n {vdd} 201889n {vdd} 201890n 0 202010n 0 202011n {vdd} 202089n {vdd} 202090n 0 202210n 0 202211n {vdd} 202289n {vdd} 202290n 0 202410n 0 202411n {vdd} 202489n {vdd} 202490n 0 202610n 0 202611n {vdd} 202689n {vdd} 202690n 0 202810n 0 202811n {vdd} 202889n {vdd} 202890n 0 203010n 0 203011n {vdd} 203089n {vdd} 203090n 0 203210n 0 203211n {vdd} 203289n {vdd} 203290n 0 203410n 0 203411n {vdd} 203489n {vdd} 203490n 0)
rphi1 phi1_source phi1 100
vphi2 phi2_source 0 pwl(0n 0 1700n 0 1701n {vdd} 1779n {vdd} 1780n 0 1900n 0 1901n {vdd} 1979n {vdd} 1980n 0 2100n 0 2101n {vdd} 2179n {vdd} 2180n 0 2300n 0 2301n {vdd} 2379n {vdd} 2380n 0 2500n 0 2501n {vdd} 2579n {vdd} 2580n 0 2700n 0 2701n {vdd} 2779n {vdd} 2780n 0 2900n 0 2901n {vdd} 2979n {vdd} 2980n 0 3100n 0 3101n {vdd} 3179n {vdd} 3180n 0 3300n 0 3301n {vdd} 3379n {vdd} 3380n 0 3500n 0 3501n {vdd} 3579n {vdd} 3580n 0 101700n 0 101701n {vdd} 101779n {vdd} 101780n 0 101900n 0 101901n {vdd} 101979n {vdd} 101980n 0 102100n 0 102101n {vdd} 102179n {vdd} 102180n 0 102300n 0 102301n {vdd} 102379n {vdd} 102380n 0 102500n 0 102501n {vdd} 102579n {vdd} 102580n 0 102700n 0 102701n {vdd} 102779n {vdd} 102780n 0 102900n 0 102901n {vdd} 102979n {vdd} 102980n 0 103100n 0 103101n {vdd} 103179n {vdd} 103180n 0 103300n 0 103301n {vdd} 103379n {vdd} 103380n 0 103500n 0 103501n {vdd} 103579n {vdd} 103580n 0 201700n 0 201701n {vdd} 201779n {vdd} 201780n 0 201900n 0 201901n {vdd} 201979n {vdd} 201980n 0 202100n 0 202101n {vdd} 202179n {vdd} 202180n 0 202300n 0 202301n {vdd} 202379n {vdd} 202380n 0 202500n 0 202501n {vdd} 202579n {vdd} 202580n 0 202700n 0 202701n {vdd} 202779n {vdd} 202780n 0 202900n 0 202901n {vdd} 202979n {vdd} 202980n 0 203100n 0 203101n {vdd} 203179n {vdd} 203180n 0 203300n 0 203301n {vdd} 203379n {vdd} 203380n 0 203500n 0 203501n {vdd} 203579n {vdd} 203580n 0)
rphi2 phi2_source phi2 100
vedac edac_source 0 pwl(0n 0 1595n 0 1596n {vdd} 3595n {vdd} 3596n 0 101595n 0 101596n {vdd} 103595n {vdd} 103596n 0 201595n 0 201596n {vdd} 203595n {vdd} 203596n 0)
redac edac_source edac 100
vq0 q0_source 0 pwl(0n 0 1590n 0 1591n {vdd*bit(ofs_code,0)} 1790n {vdd*bit(ofs_code,0)} 1791n {vdd*bit(ofs_code,1)} 1990n {vdd*bit(ofs_code,1)} 1991n {vdd*bit(ofs_code,2)} 2190n {vdd*bit(ofs_code,2)} 2191n {vdd*bit(ofs_code,3)} 2390n {vdd*bit(ofs_code,3)} 2391n {vdd*bit(ofs_code,4)} 2590n {vdd*bit(ofs_code,4)} 2591n {vdd*bit(ofs_code,5)} 2790n {vdd*bit(ofs_code,5)} 2791n {vdd*bit(ofs_code,6)} 2990n {vdd*bit(ofs_code,6)} 2991n {vdd*bit(ofs_code,7)} 3190n {vdd*bit(ofs_code,7)} 3191n {vdd*bit(ofs_code,8)} 3390n {vdd*bit(ofs_code,8)} 3391n {vdd*bit(ofs_code,9)} 3640n {vdd*bit(ofs_code,9)} 3641n 0 101590n 0 101591n {vdd*bit(gain_code,0)} 101790n {vdd*bit(gain_code,0)} 101791n {vdd*bit(gain_code,1)} 101990n {vdd*bit(gain_code,1)} 101991n {vdd*bit(gain_code,2)} 102190n {vdd*bit(gain_code,2)} 102191n {vdd*bit(gain_code,3)} 102390n {vdd*bit(gain_code,3)} 102391n {vdd*bit(gain_code,4)} 102590n {vdd*bit(gain_code,4)} 102591n {vdd*bit(gain_code,5)} 102790n {vdd*bit(gain_code,5)} 102791n {vdd*bit(gain_code,6)} 102990n {vdd*bit(gain_code,6)} 102991n {vdd*bit(gain_code,7)} 103190n {vdd*bit(gain_code,7)} 103191n {vdd*bit(gain_code,8)} 103390n {vdd*bit(gain_code,8)} 103391n {vdd*bit(gain_code,9)} 103640n {vdd*bit(gain_code,9)} 103641n 0 201590n 0 201591n {vdd*bit(ofs_code,0)} 201790n {vdd*bit(ofs_code,0)} 201791n {vdd*bit(ofs_code,1)} 201990n {vdd*bit(ofs_code,1)} 201991n {vdd*bit(ofs_code,2)} 202190n {vdd*bit(ofs_code,2)} 202191n {vdd*bit(ofs_code,3)} 202390n {vdd*bit(ofs_code,3)} 202391n {vdd*bit(ofs_code,4)} 202590n {vdd*bit(ofs_code,4)} 202591n {vdd*bit(ofs_code,5)} 202790n {vdd*bit(ofs_code,5)} 202791n {vdd*bit(ofs_code,6)} 202990n {vdd*bit(ofs_code,6)} 202991n {vdd*bit(ofs_code,7)} 203190n {vdd*bit(ofs_code,7)} 203191n {vdd*bit(ofs_code,8)} 203390n {vdd*bit(ofs_code,8)} 203391n {vdd*bit(ofs_code,9)} 203640n {vdd*bit(ofs_code,9)} 203641n 0)
rq0 q0_source q0 100
vcal cal_source 0 pwl(0n 0 101500n 0 101501n {vdd} 201500n {vdd} 201501n 0)
rcal cal_source cal 100
vcount count_source 0 pwl(0n 0 4000n 0 4001n {vdd} 100000n {vdd} 100001n 0 104000n 0 104001n {vdd} 200000n {vdd} 200001n 0 204000n 0 204001n {vdd})
rcount count_source count 100

* converter
xdac vdd 0 vrefh vrefo vrefl q0 edac cal count phi1 phi2 cs ofs_hold gain_hold ofs_gate gain_gate trim_dac
xcaps cs ofs_hold gain_hold 0 dac_caps

* working det level
* a copy of the input block sets it. in the trimmed dark state the detector, its 1 mohm and the sink
* leave m5 the 44 nA (32 counts) of the dark reading, so the copy is fed that current alone
xdet_bias vdd 0 det_vbp det_vbn det_vbl det_vbpc ptat_bias
vdetector detector 0 0.9
iresidual detector det_level 44n
xdet_input vdd 0 det_level det_hold det_vbp det_vbn det_vbl input_rgc
rdet_hold det_hold det_sum 10k
vdet_sum det_sum 0 0.45
edet det 0 det_level 0 1

* loads: the sink with det at that level, the comparator input device on gain_gate
xsink vdd 0 det ofs_gate vbp vbn dark_sink
icompare vdd compare_tail 200n
xcompare compare_drain gain_gate compare_tail vdd sg13_lv_pmos w=0.5u l=0.2u
xcompare_load compare_drain compare_drain 0 0 sg13_lv_nmos w=0.3u l=0.13u

* offset and gain codes, refreshed on alternate frames from their loaded levels
.param ofs_code=770 gain_code=226
.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}
.ic v(ofs_hold)={ofs_code*0.5/1024} v(ofs_gate)={ofs_code*0.5/1024} v(gain_hold)={gain_code*0.9/1024} v(gain_gate)={gain_code*0.9/1024} v(cs)={gain_code*0.9/1024}

.tran 50n 300u
.save v(ofs_gate) v(gain_gate)

* each level is taken 1 us after its hold rejoins the gate and 10 ns before count falls for the next
* refresh of that hold, and the change is scaled from those 195 us to the 200 us between refreshes
.meas tran offset_start find v(ofs_gate) at=5u
.meas tran offset_end find v(ofs_gate) at=199.99u
.meas tran gain_start find v(gain_gate) at=105u
.meas tran gain_end find v(gain_gate) at=299.99u
.meas tran offset_mv param='abs(offset_end-offset_start)*1000*200/194.99'
.meas tran gain_mv param='abs(gain_end-gain_start)*1000*200/194.99'
.end
