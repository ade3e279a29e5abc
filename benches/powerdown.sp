SCRIB power-down current with the clock held low, held high and running
.include $ROOT/benches/fixture.inc
.include $ROOT/spice/scrib_amp.spice
.include $ROOT/spice/scrib_bsw.spice
ven en 0 0
vsrc src 0 0.6

* The first run holds CLK low and then high from 1 us, with the block copies. The second runs it
* at 100 MHz from its start, without them.
.param clock_running=0
.if (clock_running == 0)
vclk clk_source 0 pwl(0 0 1u 0 1.0001u {vdd})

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
.else
vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
.endif

.control
save i(vdd) i(vpin) i(vdd_bias) i(vdd_amp) i(vdd_clk) i(vdd_seq) i(vdd_sw) v(vdd)
tran 1n 2u 0 10n uic
meas tran low avg i(vdd) from=0.8u to=1u
meas tran high avg i(vdd) from=1.8u to=2u
meas tran pin_low avg i(vpin) from=0.8u to=1u
meas tran pin_high avg i(vpin) from=1.8u to=2u
let ipd_low = -low * 1e6
let ipd_high = -high * 1e6
echo "ipd_ua = $&ipd_low"
echo "ipd_ua = $&ipd_high"
* kept as a variable, since the second run's vectors replace these
set low_ua = $&ipd_low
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

* Clock running. Each edge moves charge that a coarse step misreads, so this run takes steps of
* at most 10 ps and chgtol 1e-14, which make it the bench's dearest part. So that those steps go
* into the running window alone, the run starts from the power-down operating point at full
* supply rather than from power-up, and leaves out the block copies, which would double its cost.
* EN low clears every flop of the sequencer; the operating point must draw the first run's
* current with CLK low, or the run prints no figure. 5 cycles settle and 20 are averaged.
let vsupply = v(vdd)[length(v(vdd)) - 1]
alterparam clock_running=1
reset
alter @vdd[pwl] = [ 0 $&vsupply 10n $&vsupply ]
option chgtol=1e-14
save i(vdd)
tran 10p 0.25u 0 10p
let start_low = -i(vdd)[0] * 1e6
let from_power_up = $low_ua
echo "ipd_start_ua = $&start_low"
if abs(start_low - from_power_up) > 0.01 * from_power_up
  echo "error: the operating point draws $&start_low uA against $&from_power_up uA from power-up"
else
  meas tran running avg i(vdd) from=50n to=250n
  let ipd_running = -running * 1e6
  echo "ipd_clock_running_ua = $&ipd_running"
end
rusage time
.endc
.end
