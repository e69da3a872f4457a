.subckt dark_sink vdd vss det ofs_gate vbp vbn
xloop vdd vss det ofs_gate vbp vbn src src dark_sink_loop
.ends dark_sink

* sense is the amplifier input that src feeds back to, brought out so that a testbench can open the loop
.subckt dark_sink_loop vdd vss det ofs_gate vbp vbn sense src

* amplifier tail
xtail tail vbp vdd vdd sg13_lv_pmos w=0.4u l=2u $ about 20 nA, which sets the mirror levels below

* input pair
* src settles 31 mV under ofs_gate, so that code 0 keeps the sink off against a random offset near 8 mV sigma.
* the sense side is four units in series, each two wide, for half the strength of the ofs_gate unit, and
* the load takes 0.8 of the diode current. units of one size hold the offset near n ut ln 2.5 at every corner,
* because a single longer device loses most of it to the higher threshold of the short channel
xinp first ofs_gate tail vdd sg13_lv_pmos w=0.2u l=0.5u $ 0.1 um2, because its tunnelling current discharges the offset hold
xinn1 mirror sense inn1 vdd sg13_lv_pmos w=0.4u l=0.5u ng=2
xinn2 inn1 sense inn2 vdd sg13_lv_pmos w=0.4u l=0.5u ng=2
xinn3 inn2 sense inn3 vdd sg13_lv_pmos w=0.4u l=0.5u ng=2
xinn4 inn3 sense tail vdd sg13_lv_pmos w=0.4u l=0.5u ng=2

* first-stage load
* long channels for matching, narrow ones to keep the diode above 3.5 ut at ff_hot
xdiode mirror mirror vss vss sg13_lv_nmos w=0.625u l=8u
xload first mirror vss vss sg13_lv_nmos w=0.5u l=8u

* second stage
xgain_top drive first gain vss sg13_lv_nmos w=1.2u l=0.2u
xgain_bottom gain first vss vss sg13_lv_nmos w=1.2u l=0.2u
xpullup drive vbp vdd vdd sg13_lv_pmos w=0.8u l=2u $ about 40 nA, so the right-half-plane zero sits four times above crossover
xcomp drive first cap_cmim w=8u l=8u $ 96 fF, 68 degrees or more at every corner against the slow mirror pole

* sink and cascode
* the short channel keeps code 0 under 30 nA at ff_hot with drive at vss
xsink mid drive src vss sg13_lv_nmos w=10u l=0.2u
xcasc det cascode mid vss sg13_lv_nmos w=20u l=1u $ weak inversion at 7 ua, so about 0.1 v across it is enough
xr src vss vss rppd w=0.5u l=130.5u b=0 $ 66 kohm, 7.0 ua at code 1023 after the built-in offset

* cascode gate
* the gate sits one short-channel diode above src. its 10 nA returns through the resistor,
* so the sink carries 10 nA less at every code and none at code 0
xbias cascode vbp vdd vdd sg13_lv_pmos w=0.2u l=2u $ about 10 nA
xshift cascode cascode src vss sg13_lv_nmos w=0.15u l=0.13u

.ends dark_sink_loop
