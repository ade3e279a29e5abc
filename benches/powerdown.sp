SCRIB power-down current with the clock held low, held high and running
.include $ROOT/benches/fixture.inc
.include $ROOT/spice/scrib_amp.spice
.include $ROOT/spice/scrib_bsw.spice
* CLK low, then high, then running at 100 MHz from 2 us
vclk clk_source 0 pwl(0 0 1u 0 1.0001u {vdd} 2u {vdd} 2.0001u 0 2.005u 0 2.0051u {vdd} 2.01u {vdd} r=2u)
ven en 0 0
vsrc src 0 0.6

* block copies in power-down, each on its own supply for its share
vdd_bias vdd_bias 0 {vdd}
iref_copy vdd_bias ibias_copy 10u
rref_copy vdd_bias ibias_copy 1meg
xbias_copy ibias_copy 0 vbn_copy vdd_bias 0 scrib_bias

vdd_amp vdd_amp 0 {vdd}
vb_copy b_copy 0 0.6
xamp_copy b_copy out_copy 0 0 vdd_amp 0 scrib_amp
cl_copy out_copy 0 1p

vdd_clk vdd_clk 0 {vdd}
xclk_copy clk 0 p1 p1b p2 p2b vdd_clk 0 scrib_clkgen

vdd_seq vdd_seq 0 {vdd}
xseq_copy clk 0 bias_en_copy clk_en_copy preset_copy vdd_seq 0 scrib_seq

vdd_sw vdd_sw 0 {vdd}
vsw_node sw_node 0 0.6
xsw_copy1 sw_node sw_node sw_node 0 vdd_sw vdd_sw 0 scrib_bsw
xsw_copy2 sw_node sw_node sw_node 0 vdd_sw vdd_sw 0 scrib_bsw
xsw_copy3 sw_node sw_node sw_node 0 vdd_sw vdd_sw 0 scrib_bsw
xsw_copy4 sw_node sw_node sw_node 0 vdd_sw vdd_sw 0 scrib_bsw

.control
save i(vdd) i(vpin) i(vdd_bias) i(vdd_amp) i(vdd_clk) i(vdd_seq) i(vdd_sw)
tran 1n 2.4u 0 10n uic
meas tran low avg i(vdd) from=0.8u to=1u
meas tran high avg i(vdd) from=1.8u to=2u
meas tran pin_low avg i(vpin) from=0.8u to=1u
meas tran pin_high avg i(vpin) from=1.8u to=2u
let ipd_low = -low * 1e6
let ipd_high = -high * 1e6
echo "ipd_ua = $&ipd_low"
echo "ipd_ua = $&ipd_high"
let pin = 1e6 * max(abs(pin_low), abs(pin_high))
echo "ibias_pin_ua = $&pin"

* shares of the block copies, clock high
meas tran bias_share avg i(vdd_bias) from=1.8u to=2u
meas tran amp_share avg i(vdd_amp) from=1.8u to=2u
meas tran clk_share avg i(vdd_clk) from=1.8u to=2u
meas tran seq_share avg i(vdd_seq) from=1.8u to=2u
meas tran sw_share avg i(vdd_sw) from=1.8u to=2u
let bias_na = -bias_share * 1e9
let amp_na = -amp_share * 1e9
let clk_na = -clk_share * 1e9
let seq_na = -seq_share * 1e9
let sw_na = -sw_share * 1e9
echo "ipd_bias_na = $&bias_na"
echo "ipd_amp_na = $&amp_na"
echo "ipd_clkgen_na = $&clk_na"
echo "ipd_seq_na = $&seq_na"
echo "ipd_switches_na = $&sw_na"

* clock running, 20 whole cycles from 200 ns after it starts
meas tran running avg i(vdd) from=2.2u to=2.4u
meas tran clk_running avg i(vdd_clk) from=2.2u to=2.4u
meas tran seq_running avg i(vdd_seq) from=2.2u to=2.4u
let ipd_running = -running * 1e6
let clk_running_na = -clk_running * 1e9
let seq_running_na = -seq_running * 1e9
echo "ipd_clock_running_ua = $&ipd_running"
echo "ipd_clkgen_running_na = $&clk_running_na"
echo "ipd_seq_running_na = $&seq_running_na"
rusage time
.endc
.end
