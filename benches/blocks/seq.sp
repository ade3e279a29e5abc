scrib_seq block bench

* supply
vdd vdd 0 {vdd}
vss vss 0 0

* clock pin, 50 ohm, 100 ps edges
* low until 20 ns, high until 40 ns, then 100 MHz with the rising edges at 45 ns, 55 ns and so on
vclk clksrc 0 pwl(0 0 20n 0 20.1n {vdd} 40n {vdd} 40.1n 0 45n 0 45.1n {vdd} 50n {vdd} r=40n)
rclk clksrc clk 50

* enable pin, 1 kohm
* rises mid-cycle, falls mid-count, rises again 50 ps before a rising CLK edge and falls after
* the release
venable ensrc 0 pwl(0 0 53.3n 0 53.4n {vdd} 200n {vdd} 200.1n 0 224.85n 0 224.95n {vdd} 660n {vdd} 660.1n 0)
renable ensrc en 1k

xdut clk en bias_en clk_en preset vdd vss scrib_seq

* loads
* estimates of the next stages: bias enable switches, the clock generator NAND3 inputs and the
* preset switch gates of the core
cl_bias bias_en 0 10f
cl_clk_en clk_en 0 10f
cl_preset preset 0 20f

.control
save v(en) v(clk) v(preset) v(clk_en) v(bias_en) v(vdd) i(vdd)
save v(xdut.bias_en_logic) v(xdut.clk_en_logic) v(xdut.preset_logic)
tran 500p 700n

let supply = mean(v(vdd))
let half = supply/2

* wake timing, taken after the mid-count reset
let ten = -1
let tphases = -1
let tpre = -1
meas tran ten when v(en)=$&half rise=2
meas tran tphases when v(clk_en)=$&half rise=1
meas tran tpre when v(preset)=$&half fall=1

* edges at the output buffer inputs, for the event model's bridges
* Rising bias_en and clk_en and the falling preset are taken on the wake after the mid-count reset
* and timed from the CLK edge that launched them, which is a whole number of periods after the
* first running edge. The others are taken on the last EN fall and timed from it. The first wake
* ends before the phases start, so clk_en rises and falls only once.
let lo = 0.1*supply
let hi = 0.9*supply
let clk_first = -1
let en_off = -1
let bias_rise_lo = -1
let bias_rise_hi = -1
let bias_rise_mid = -1
let bias_fall_hi = -1
let bias_fall_lo = -1
let bias_fall_mid = -1
let clk_en_rise_lo = -1
let clk_en_rise_hi = -1
let clk_en_rise_mid = -1
let clk_en_fall_hi = -1
let clk_en_fall_lo = -1
let clk_en_fall_mid = -1
let preset_fall_hi = -1
let preset_fall_lo = -1
let preset_fall_mid = -1
let preset_rise_lo = -1
let preset_rise_hi = -1
let preset_rise_mid = -1
meas tran clk_first when v(clk)=$&half rise=2
meas tran en_off when v(en)=$&half fall=2
meas tran bias_rise_lo when v(xdut.bias_en_logic)=$&lo rise=2
meas tran bias_rise_hi when v(xdut.bias_en_logic)=$&hi rise=2
meas tran bias_rise_mid when v(xdut.bias_en_logic)=$&half rise=2
meas tran bias_fall_hi when v(xdut.bias_en_logic)=$&hi fall=2
meas tran bias_fall_lo when v(xdut.bias_en_logic)=$&lo fall=2
meas tran bias_fall_mid when v(xdut.bias_en_logic)=$&half fall=2
meas tran clk_en_rise_lo when v(xdut.clk_en_logic)=$&lo rise=1
meas tran clk_en_rise_hi when v(xdut.clk_en_logic)=$&hi rise=1
meas tran clk_en_rise_mid when v(xdut.clk_en_logic)=$&half rise=1
meas tran clk_en_fall_hi when v(xdut.clk_en_logic)=$&hi fall=1
meas tran clk_en_fall_lo when v(xdut.clk_en_logic)=$&lo fall=1
meas tran clk_en_fall_mid when v(xdut.clk_en_logic)=$&half fall=1
meas tran preset_fall_hi when v(xdut.preset_logic)=$&hi fall=1
meas tran preset_fall_lo when v(xdut.preset_logic)=$&lo fall=1
meas tran preset_fall_mid when v(xdut.preset_logic)=$&half fall=1
meas tran preset_rise_lo when v(xdut.preset_logic)=$&lo rise=1
meas tran preset_rise_hi when v(xdut.preset_logic)=$&hi rise=1
meas tran preset_rise_mid when v(xdut.preset_logic)=$&half rise=1
let edges_found = 1
if clk_first < 0 | en_off < 0 | bias_rise_lo < 0 | bias_rise_hi < 0 | bias_rise_mid < 0
  let edges_found = 0
end
if bias_fall_hi < 0 | bias_fall_lo < 0 | bias_fall_mid < 0 | clk_en_rise_lo < 0 | clk_en_rise_hi < 0
  let edges_found = 0
end
if clk_en_rise_mid < 0 | clk_en_fall_hi < 0 | clk_en_fall_lo < 0 | clk_en_fall_mid < 0 | preset_fall_hi < 0
  let edges_found = 0
end
if preset_fall_lo < 0 | preset_fall_mid < 0 | preset_rise_lo < 0 | preset_rise_hi < 0 | preset_rise_mid < 0
  let edges_found = 0
end

* output levels in power-down, mid-count, after the reset and after the release
meas tran pd_bias find v(bias_en) at=40n
meas tran pd_clk_en find v(clk_en) at=40n
meas tran pd_preset find v(preset) at=40n
meas tran count_clk_en find v(clk_en) at=195n
meas tran count_preset find v(preset) at=195n
meas tran off_bias find v(bias_en) at=215n
meas tran off_clk_en find v(clk_en) at=215n
meas tran run_bias find v(bias_en) at=600n
meas tran run_clk_en find v(clk_en) at=600n
meas tran run_preset find v(preset) at=600n

* supply currents
meas tran ioff_low avg i(vdd) from=10n to=20n
meas tran ioff_high avg i(vdd) from=30n to=40n
meas tran irun avg i(vdd) from=570n to=650n

* figures
* a measure that missed its event keeps -1, and then its figure is not printed
let high = 0.9*supply
let low = 0.1*supply
let ok = 1
if ten < 0 | tphases < 0 | tpre < 0
  echo "error: an enable, clk_en or preset edge was not found"
  let ok = 0
end
if pd_bias > low | pd_clk_en > low | pd_preset < high | off_bias > low | off_clk_en > low
  echo "error: power-down outputs are wrong"
  let ok = 0
end
if count_preset < high | run_bias < high | run_clk_en < high | run_preset > low
  echo "error: wake outputs are wrong"
  let ok = 0
end
if count_clk_en > low
  echo "error: the phases started before count 15"
  let ok = 0
end
if ok = 1
  let preset_release_ns = (tpre - ten)*1e9
  let preset_release_cycles = (tpre - ten)/10n
  echo "preset_release_ns = $&preset_release_ns"
  echo "preset_release_cycles = $&preset_release_cycles"
  let phases_start_cycles = (tphases - ten)/10n
  let phases_with_preset_cycles = (tpre - tphases)/10n
  echo "phases_start_cycles = $&phases_start_cycles"
  echo "phases_with_preset_cycles = $&phases_with_preset_cycles"
end
if edges_found = 0
  echo "error: an output buffer input edge was not found"
end
if ok = 1 & edges_found = 1
  let bias_en_rise_ps = (bias_rise_hi - bias_rise_lo)*1e12
  let bias_en_fall_ps = (bias_fall_lo - bias_fall_hi)*1e12
  let clk_en_rise_ps = (clk_en_rise_hi - clk_en_rise_lo)*1e12
  let clk_en_fall_ps = (clk_en_fall_lo - clk_en_fall_hi)*1e12
  let preset_rise_ps = (preset_rise_hi - preset_rise_lo)*1e12
  let preset_fall_ps = (preset_fall_lo - preset_fall_hi)*1e12
  let clk_bias = clk_first + 10n*floor((bias_rise_mid - clk_first)/10n)
  let clk_clk_en = clk_first + 10n*floor((clk_en_rise_mid - clk_first)/10n)
  let clk_preset = clk_first + 10n*floor((preset_fall_mid - clk_first)/10n)
  let bias_en_rise_delay_ps = (bias_rise_mid - clk_bias)*1e12
  let bias_en_fall_delay_ps = (bias_fall_mid - en_off)*1e12
  let clk_en_rise_delay_ps = (clk_en_rise_mid - clk_clk_en)*1e12
  let clk_en_fall_delay_ps = (clk_en_fall_mid - en_off)*1e12
  let preset_rise_delay_ps = (preset_rise_mid - en_off)*1e12
  let preset_fall_delay_ps = (preset_fall_mid - clk_preset)*1e12
  echo "bias_en_rise_ps = $&bias_en_rise_ps"
  echo "bias_en_fall_ps = $&bias_en_fall_ps"
  echo "clk_en_rise_ps = $&clk_en_rise_ps"
  echo "clk_en_fall_ps = $&clk_en_fall_ps"
  echo "preset_rise_ps = $&preset_rise_ps"
  echo "preset_fall_ps = $&preset_fall_ps"
  echo "bias_en_rise_delay_ps = $&bias_en_rise_delay_ps"
  echo "bias_en_fall_delay_ps = $&bias_en_fall_delay_ps"
  echo "clk_en_rise_delay_ps = $&clk_en_rise_delay_ps"
  echo "clk_en_fall_delay_ps = $&clk_en_fall_delay_ps"
  echo "preset_rise_delay_ps = $&preset_rise_delay_ps"
  echo "preset_fall_delay_ps = $&preset_fall_delay_ps"
end
let ioff_na = -ioff_low*1e9
if -ioff_high*1e9 > ioff_na
  let ioff_na = -ioff_high*1e9
end
let idd_ua = -irun*1e6
echo "ioff_na = $&ioff_na"
echo "idd_ua = $&idd_ua"
rusage time
.endc

.end
