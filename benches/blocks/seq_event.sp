scrib_seq event model against the transistor netlist, from power-up
.include $ROOT/spice/scrib_seq_event.spice

* supply, ramped in 10 ns as in the whole-circuit benches
vdd vdd 0 pwl(0 0 10n {vdd})
vss vss 0 0

* clock and enable as in the scrib_seq block bench
vclk clksrc 0 pwl(0 0 20n 0 20.1n {vdd} 40n {vdd} 40.1n 0 45n 0 45.1n {vdd} 50n {vdd} r=40n)
rclk clksrc clk 50
venable ensrc 0 pwl(0 0 53.3n 0 53.4n {vdd} 200n {vdd} 200.1n 0 224.85n 0 224.95n {vdd} 660n {vdd} 660.1n 0)
renable ensrc en 1k

xdut clk en bias_en clk_en preset vdd vss scrib_seq
xevent clk en ev_bias_en ev_clk_en ev_preset vdd vss scrib_seq_event

* loads as in the scrib_seq block bench
cl_bias bias_en 0 10f
cl_clk_en clk_en 0 10f
cl_preset preset 0 20f
cl_ev_bias ev_bias_en 0 10f
cl_ev_clk_en ev_clk_en 0 10f
cl_ev_preset ev_preset 0 20f

.control
save v(en) v(vdd) v(bias_en) v(clk_en) v(preset) v(ev_bias_en) v(ev_clk_en) v(ev_preset)
tran 500p 700n uic

let supply = maximum(v(vdd))
let half = supply/2
let high = 0.9*supply
let low = 0.1*supply

* event model levels while EN is low: after the supply ramp, then after the mid-count reset, then
* after the last fall
meas tran pd_bias_max max v(ev_bias_en) from=10n to=53n
meas tran pd_clk_en_max max v(ev_clk_en) from=10n to=53n
meas tran pd_preset_min min v(ev_preset) from=10n to=53n
meas tran off_bias_max max v(ev_bias_en) from=202n to=224n
meas tran off_clk_en_max max v(ev_clk_en) from=202n to=224n
meas tran off_preset_min min v(ev_preset) from=202n to=224n
meas tran end_bias_max max v(ev_bias_en) from=662n to=700n
meas tran end_clk_en_max max v(ev_clk_en) from=662n to=700n
meas tran end_preset_min min v(ev_preset) from=662n to=700n

* edges of both, on the wake after the mid-count reset, the only one that starts the phases
let ten = -1
let bias_rise = -1
let ev_bias_rise = -1
let clk_en_rise = -1
let ev_clk_en_rise = -1
let release = -1
let ev_release = -1
let bias_fall = -1
let ev_bias_fall = -1
let clk_en_fall = -1
let ev_clk_en_fall = -1
let preset_rise = -1
let ev_preset_rise = -1
meas tran ten when v(en)=$&half rise=2
meas tran bias_rise when v(bias_en)=$&half rise=2
meas tran ev_bias_rise when v(ev_bias_en)=$&half rise=2
meas tran clk_en_rise when v(clk_en)=$&half rise=1
meas tran ev_clk_en_rise when v(ev_clk_en)=$&half rise=1
meas tran release when v(preset)=$&half fall=1
meas tran ev_release when v(ev_preset)=$&half fall=1
meas tran bias_fall when v(bias_en)=$&half td=600n fall=1
meas tran ev_bias_fall when v(ev_bias_en)=$&half td=600n fall=1
meas tran clk_en_fall when v(clk_en)=$&half td=600n fall=1
meas tran ev_clk_en_fall when v(ev_clk_en)=$&half td=600n fall=1
meas tran preset_rise when v(preset)=$&half td=600n rise=1
meas tran ev_preset_rise when v(ev_preset)=$&half td=600n rise=1

* figures
* An unknown output comes out of its bridge at half the supply, so every output that leaves its
* rail while EN is low counts as not known.
let unknown = 0
let ok = 1
if pd_bias_max > low | pd_clk_en_max > low | pd_preset_min < high
  echo "error: event model outputs are not at their rails after power-up"
  let unknown = unknown + (pd_bias_max > low) + (pd_clk_en_max > low) + (pd_preset_min < high)
end
if off_bias_max > low | off_clk_en_max > low | off_preset_min < high
  echo "error: event model outputs are not at their rails after the mid-count reset"
  let unknown = unknown + (off_bias_max > low) + (off_clk_en_max > low) + (off_preset_min < high)
end
if end_bias_max > low | end_clk_en_max > low | end_preset_min < high
  echo "error: event model outputs are not at their rails after the release"
  let unknown = unknown + (end_bias_max > low) + (end_clk_en_max > low) + (end_preset_min < high)
end
echo "event_unknown_outputs = $&unknown"
if unknown > 0
  let ok = 0
end
let edges = 1
if ten < 0 | bias_rise < 0 | ev_bias_rise < 0 | clk_en_rise < 0 | ev_clk_en_rise < 0 | release < 0 | ev_release < 0
  let edges = 0
end
if bias_fall < 0 | ev_bias_fall < 0 | clk_en_fall < 0 | ev_clk_en_fall < 0 | preset_rise < 0 | ev_preset_rise < 0
  let edges = 0
end
if edges = 0
  echo "error: an edge was not found"
  let ok = 0
end
if ok = 1
  let release_ns = (release - ten)*1e9
  let event_release_ns = (ev_release - ten)*1e9
  let release_error_ps = (ev_release - release)*1e12
  let bias_en_error_ps = (ev_bias_rise - bias_rise)*1e12
  let clk_en_error_ps = (ev_clk_en_rise - clk_en_rise)*1e12
  echo "preset_release_ns = $&release_ns"
  echo "event_preset_release_ns = $&event_release_ns"
  echo "release_error_ps = $&release_error_ps"
  echo "bias_en_error_ps = $&bias_en_error_ps"
  echo "clk_en_error_ps = $&clk_en_error_ps"
  let bias_en_off_error_ps = (ev_bias_fall - bias_fall)*1e12
  let clk_en_off_error_ps = (ev_clk_en_fall - clk_en_fall)*1e12
  let preset_off_error_ps = (ev_preset_rise - preset_rise)*1e12
  echo "bias_en_off_error_ps = $&bias_en_off_error_ps"
  echo "clk_en_off_error_ps = $&clk_en_off_error_ps"
  echo "preset_off_error_ps = $&preset_off_error_ps"
end
rusage time
.endc

.end
