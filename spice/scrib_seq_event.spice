* scrib_seq as an event-driven model of its mapped gates, with its output buffers as transistors
.subckt scrib_seq_event clk en bias_en clk_en preset vdd vss

* corner
* The kit's MOS corner libraries set sg13g2_lv_nmos_ctl to 0.4939 at ss, 1.208 at tt and 1.431 at
* ff, so it picks the column of the table below.
.func seq_pick(slow, typical, fast) {sg13g2_lv_nmos_ctl < 0.85 ? slow : (sg13g2_lv_nmos_ctl < 1.32 ? typical : fast)}

* timing of the transistor netlist
* Measured by the seq and seq_setup block benches at each corner's own supply and temperature.
* The edges are 10-90 % at the buffer inputs, and the delays run from the CLK or EN crossing at
* half the supply to the buffer input's. Rising bias_en and clk_en and the falling preset are
* launched by CLK, the others by EN low. A rising EN wakes the sequencer on a CLK edge only if it
* rises at least the setup time before that edge.
*                                 ss       tt       ff
.param en_setup           = {seq_pick(262.5p,   212.5p,  162.5p)}
.param bias_en_rise_edge  = {seq_pick(132.9p,   109.8p,  87.1p)}
.param bias_en_rise_delay = {seq_pick(543.9p,   400.5p,  302.4p)}
.param bias_en_fall_edge  = {seq_pick(90.8p,    75.0p,   68.9p)}
.param bias_en_fall_delay = {seq_pick(354.7p,   261.3p,  203.6p)}
.param clk_en_rise_edge   = {seq_pick(64.9p,    55.6p,   45.4p)}
.param clk_en_rise_delay  = {seq_pick(515.9p,   377.3p,  284.1p)}
.param clk_en_fall_edge   = {seq_pick(56.8p,    46.4p,   42.7p)}
.param clk_en_fall_delay  = {seq_pick(335.0p,   245.4p,  189.9p)}
.param preset_rise_edge   = {seq_pick(52.4p,    45.7p,   39.9p)}
.param preset_rise_delay  = {seq_pick(394.9p,   289.4p,  223.5p)}
.param preset_fall_edge   = {seq_pick(50.4p,    40.7p,   36.9p)}
.param preset_fall_delay  = {seq_pick(584.0p,   425.2p,  320.2p)}

* input bridges at half the supply
* The rising EN is held back by the setup time, because the kit's cell models have none and
* would wake on an edge that the transistors miss.
.model clk_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1f fall_delay=1f)
.model en_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay={en_setup} fall_delay=1f)
aclk_in [clk] [clk_digital] clk_in
aen_in [en] [en_digital] en_in

* mapped gates in Icarus, compiled by make netlists
* The kit's cell models carry no delay, so every delay of the netlist sits in the output stages.
.model seq_gates d_cosim simulation="ivlng" sim_args=["$ROOT/build/scrib_seq_cosim.vvp"] delay=1f
agates [clk_digital en_digital] [bias_en_digital clk_en_digital preset_digital] seq_gates

* output stages
* Each bridge ramps over edge/0.8, which gives the measured 10-90 % edge, and reaches half the
* supply half a ramp after its input changes, so the ramp is taken off the measured delay.
.model bias_en_delay d_buffer(rise_delay={bias_en_rise_delay - bias_en_rise_edge/1.6}
+ fall_delay={bias_en_fall_delay - bias_en_fall_edge/1.6} input_load=0)
.model clk_en_delay d_buffer(rise_delay={clk_en_rise_delay - clk_en_rise_edge/1.6}
+ fall_delay={clk_en_fall_delay - clk_en_fall_edge/1.6} input_load=0)
.model preset_delay d_buffer(rise_delay={preset_rise_delay - preset_rise_edge/1.6}
+ fall_delay={preset_fall_delay - preset_fall_edge/1.6} input_load=0)
abias_en_delay bias_en_digital bias_en_late bias_en_delay
aclk_en_delay clk_en_digital clk_en_late clk_en_delay
apreset_delay preset_digital preset_late preset_delay

* The bridges drive from ground, which is vss in every bench.
.model bias_en_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=0
+ t_rise={bias_en_rise_edge/0.8} t_fall={bias_en_fall_edge/0.8})
.model clk_en_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=0
+ t_rise={clk_en_rise_edge/0.8} t_fall={clk_en_fall_edge/0.8})
.model preset_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=0
+ t_rise={preset_rise_edge/0.8} t_fall={preset_fall_edge/0.8})
abias_en_out [bias_en_late] [bias_en_logic] bias_en_out
aclk_en_out [clk_en_late] [clk_en_logic] clk_en_out
apreset_out [preset_late] [preset_logic] preset_out

* output buffers, as in scrib_seq
xbuf_bias_en bias_en bias_en_logic vdd vss sg13g2_buf_1
xbuf_clk_en clk_en clk_en_logic vdd vss sg13g2_buf_1
xbuf_preset preset preset_logic vdd vss sg13g2_buf_2
.ends scrib_seq_event
