* whole pixel, analog blocks and the logic view that the bench chooses

.subckt pixel vdd vss det vrefh vrefo vrefl count ninit clk edac cal phi1 phi2 qin qout

xbias vdd vss vbp vbn vbl vbpc ptat_bias

* input and dark current
xinput vdd vss det hold vbp vbn vbl input_rgc
xsink vdd vss det ofs_gate vbp vbn dark_sink

* trim dac, qout is the serial bit
xdac vdd vss vrefh vrefo vrefl qout edac cal count phi1 phi2 cs ofs_hold gain_hold ofs_gate gain_gate trim_dac
xcaps cs ofs_hold gain_hold vss dac_caps

* integrator, comparator and reset
xctia vdd vss hold vint vrefh vbp vbpc s_in s_int s_intb s_az sum sum ctia
xcmp vdd vss vint gain_gate cmp vbp vbpc comparator
xreset vdd vss cmp count full pulse count_late s_in s_int s_intb s_az vbn reset_path

* counter and shift register, as d_cosim or as kit gates
xlogic vdd vss pulse clk count count_late ninit qin qout full pixel_logic_view

* wire loads of the long nets
xwbp vbp vss cparasitic c=10f
xwbn vbn vss cparasitic c=5f
xwdet det vss cparasitic c=10f
xwpulse pulse vss cparasitic c=5f
xwqout qout vss cparasitic c=8f
xwfull full vss cparasitic c=5f
.ends pixel
