.subckt logic_cosim vdd vss pulse clk count count_late ninit qin qout full

* input buffers on the nets that pixel blocks drive
* clk, count, ninit and qin come from the bench, so a wire load stands for their pin
xin_pulse pulse_buffered pulse vdd vss sg13g2_buf_1
xin_count_late count_late_buffered count_late vdd vss sg13g2_buf_1
xpin_clk clk vss cparasitic c=2f
xpin_count count vss cparasitic c=2f
xpin_ninit ninit vss cparasitic c=2f
xpin_qin qin vss cparasitic c=2f

* pixel_logic in icarus
* Bridge thresholds are equal so that no input is ever unknown, because an x on a
* stage clock would count as a rising edge in the register.
ato_digital [%vd(pulse_buffered vss) %vd(clk vss) %vd(count vss)
+ %vd(count_late_buffered vss) %vd(ninit vss) %vd(qin vss)]
+ [pulse_digital clk_digital count_digital count_late_digital ninit_digital qin_digital] logic_threshold
acore [pulse_digital clk_digital count_digital count_late_digital ninit_digital qin_digital]
+ [qout_digital full_digital] logic_core
ato_analog [qout_digital full_digital] [%vd(qout_driven vss) %vd(full_driven vss)] logic_level

.model logic_threshold adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
* the output delay is the 1 ns step limit of the frame decks, about the kit flip-flop and buffer
* delay at ss_cold. d_cosim cuts back a step that runs more than the delay past an output of
* Icarus, and at 10 ps those cuts went behind Icarus's time (the shim's time reversal notice)
* and ended frames with timestep too small
.model logic_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/pixel_logic_cosim.vvp"] delay=1n
.model logic_level dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* output buffers
xout_qout qout qout_driven vdd vss sg13g2_buf_1
xout_full full full_driven vdd vss sg13g2_buf_1

.ends logic_cosim
