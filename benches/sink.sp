dark-current sink at offset codes 0 and 1023, loaded through the converter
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
vphi1 phi1_source 0 pwl(0n 0 1610n 0 1611n {vdd} 1689n {vdd} 1690n 0 1810n 0 1811n {vdd} 1889n {vdd} 1890n 0 2010n 0 2011n {vdd} 2089n {vdd} 2090n 0 2210n 0 2211n {vdd} 2289n {vdd} 2290n 0 2410n 0 2411n {vdd} 2489n {vdd} 2490n 0 2610n 0 2611n {vdd} 2689n {vdd} 2690n 0 2810n 0 2811n {vdd} 2889n {vdd} 2890n 0 3010n 0 3011n {vdd} 3089n {vdd} 3090n 0 3210n 0 3211n {vdd} 3289n {vdd} 3290n 0 3410n 0 3411n {vdd} 3489n {vdd} 3490n 0 25610n 0 25611n {vdd} 25689n {vdd} 25690n 0 25810n 0 25811n {vdd} 25889n {vdd} 25890n 0 26010n 0 26011n {vdd} 26089n {vdd} 26090n 0 26210n 0 26211n {vdd} 26289n {vdd} 26290n 0 26410n 0 26411n {vdd} 26489n {vdd} 26490n 0 26610n 0 26611n {vdd} 26689n {vdd} 26690n 0 26810n 0 26811n {vdd} 26889n {vdd} 26890n 0 27010n 0 27011n {vdd} 27089n {vdd} 27090n 0 27210n 0 27211n {vdd} 27289n {vdd} 27290n 0 27410n 0 27411n {vdd} 27489n {vdd} 27490n 0 49610n 0 49611n {vdd} 49689n {vdd} 49690n 0 49810n 0 49811n {vdd} 49889n {vdd} 49890n 0 50010n 0 50011n {vdd} 50089n {vdd} 50090n 0 50210n 0 50211n {vdd} 50289n {vdd} 50290n 0 50410n 0 50411n {vdd} 50489n {vdd} 50490n 0 50610n 0 50611n {vdd} 50689n {vdd} 50690n 0 50810n 0 50811n {vdd} 50889n {vdd} 50890n 0 51010n 0 51011n {vdd} 51089n {vdd} 51090n 0 51210n 0 51211n {vdd} 51289n {vdd} 51290n 0 51410n 0 51411n {vdd} 51489n {vdd} 51490n 0 113610n 0 113611n {vdd} 113689n {vdd} 113690n 0 113810n 0 113811n {vdd} 113889n {vdd} 113890n 0 114010n 0 114011n {vdd} 114089n {vdd} 114090n 0 114210n 0 114211n {vdd} 114289n {vdd} 114290n 0 114410n 0 114411n {vdd} 114489n {vdd} 114490n 0 114610n 0 114611n {vdd} 114689n {vdd} 114690n 0 114810n 0 114811n {vdd} 114889n {vdd} 114890n 0 115010n 0 115011n {vdd} 115089n {vdd} 115090n 0 115210n 0 115211n {vdd} 115289n {vdd} 115290n 0 115410n 0 115411n {vdd} 115489n {vdd} 115490n 0)
rphi1 phi1_source phi1 100
vphi2 phi2_source 0 pwl(0n 0 1700n 0 1701n {vdd} 1779n {vdd} 1780n 0 1900n 0 1901n {vdd} 1979n {vdd} 1980n 0 2100n 0 2101n {vdd} 2179n {vdd} 2180n 0 2300n 0 2301n {vdd} 2379n {vdd} 2380n 0 2500n 0 2501n {vdd} 2579n {vdd} 2580n 0 2700n 0 2701n {vdd} 2779n {vdd} 2780n 0 2900n 0 2901n {vdd} 2979n {vdd} 2980n 0 3100n 0 3101n {vdd} 3179n {vdd} 3180n 0 3300n 0 3301n {vdd} 3379n {vdd} 3380n 0 3500n 0 3501n {vdd} 3579n {vdd} 3580n 0 25700n 0 25701n {vdd} 25779n {vdd} 25780n 0 25900n 0 25901n {vdd} 25979n {vdd} 25980n 0 26100n 0 26101n {vdd} 26179n {vdd} 26180n 0 26300n 0 26301n {vdd} 26379n {vdd} 26380n 0 26500n 0 26501n {vdd} 26579n {vdd} 26580n 0 26700n 0 26701n {vdd} 26779n {vdd} 26780n 0 26900n 0 26901n {vdd} 26979n {vdd} 26980n 0 27100n 0 27101n {vdd} 27179n {vdd} 27180n 0 27300n 0 27301n {vdd} 27379n {vdd} 27380n 0 27500n 0 27501n {vdd} 27579n {vdd} 27580n 0 49700n 0 49701n {vdd} 49779n {vdd} 49780n 0 49900n 0 49901n {vdd} 49979n {vdd} 49980n 0 50100n 0 50101n {vdd} 50179n {vdd} 50180n 0 50300n 0 50301n {vdd} 50379n {vdd} 50380n 0 50500n 0 50501n {vdd} 50579n {vdd} 50580n 0 50700n 0 50701n {vdd} 50779n {vdd} 50780n 0 50900n 0 50901n {vdd} 50979n {vdd} 50980n 0 51100n 0 51101n {vdd} 51179n {vdd} 51180n 0 51300n 0 51301n {vdd} 51379n {vdd} 51380n 0 51500n 0 51501n {vdd} 51579n {vdd} 51580n 0 113700n 0 113701n {vdd} 113779n {vdd} 113780n 0 113900n 0 113901n {vdd} 113979n {vdd} 113980n 0 114100n 0 114101n {vdd} 114179n {vdd} 114180n 0 114300n 0 114301n {vdd} 114379n {vdd} 114380n 0 114500n 0 114501n {vdd} 114579n {vdd} 114580n 0 114700n 0 114701n {vdd} 114779n {vdd} 114780n 0 114900n 0 114901n {vdd} 114979n {vdd} 114980n 0 115100n 0 115101n {vdd} 115179n {vdd} 115180n 0 115300n 0 115301n {vdd} 115379n {vdd} 115380n 0 115500n 0 115501n {vdd} 115579n {vdd} 115580n 0)
rphi2 phi2_source phi2 100
vedac edac_source 0 pwl(0n 0 1595n 0 1596n {vdd} 3595n {vdd} 3596n 0 25595n 0 25596n {vdd} 27595n {vdd} 27596n 0 49595n 0 49596n {vdd} 51595n {vdd} 51596n 0 113595n 0 113596n {vdd} 115595n {vdd} 115596n 0)
redac edac_source edac 100
vq0 q0_source 0 pwl(0n 0 49500n 0 49501n {vdd} 51640n {vdd} 51641n 0 113500n 0 113501n {vdd} 115640n {vdd} 115641n 0)
rq0 q0_source q0 100
vcal cal_source 0 pwl(0n 0)
rcal cal_source cal 100
vcount count_source 0 pwl(0n 0 4000n 0 4001n {vdd} 24000n {vdd} 24001n 0 28000n 0 28001n {vdd} 48000n {vdd} 48001n 0 52000n 0 52001n {vdd} 112000n {vdd} 112001n 0 116000n 0 116001n {vdd})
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
edet det_source 0 det_level 0 1
vdet det det_source 0

* loads: the sink with det at that level, the comparator input device on gain_gate
xsink vdd 0 det ofs_gate vbp vbn dark_sink
icompare vdd compare_tail 200n
xcompare compare_drain gain_gate compare_tail vdd sg13_lv_pmos w=0.5u l=0.2u
xcompare_load compare_drain compare_drain 0 0 sg13_lv_nmos w=0.3u l=0.13u

* each word is converted twice, with an acquisition after each conversion
.ic v(ofs_hold)=0 v(ofs_gate)=0 v(gain_hold)=0 v(gain_gate)=0 v(cs)=0

* a 100 ns step limit gives both codes within 0.002% of a 10 ns limit at tt and ss_cold, on
* 56% of its cpu time; the converter's edges are breakpoints of their sources
.tran 100n 146u
.save i(vdet)

.meas tran code0_ua avg par('-i(vdet)*1e6') from=46u to=48u
.meas tran code1023_ua avg par('-i(vdet)*1e6') from=144u to=146u
.end
