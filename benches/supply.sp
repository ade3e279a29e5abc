SCRIB supply current while clocked
.include $ROOT/benches/fixture.inc
vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)

ven en 0 pwl(0 0 20n 0 20.1n {vdd})
vsrc src 0 0.6

* With the configuration's chgtol 1e-13 and a 0.5 ns largest step the current reads 0.16 % above
* that of chgtol 1e-14 and 0.2 ns (runs/settings_check.csv).
.control
save i(vdd) i(vpin) v(vdd) v(en) v(xdut.preset)
tran 0.1n 1.25u 0 0.5n uic

* preset release on the transistor sequencer
* The current is averaged over 50 cycles from 0.3 us after the release, which reads within 0.1 %
* of later and longer windows (runs/supply_windows.csv). A sequencer that never releases the preset,
* or releases it too late for the window, prints no figures and voids the run.
let half = maximum(v(vdd))/2
let t_release = -1
meas tran t_en when v(en)=$&half rise=1
meas tran t_release when v(xdut.preset)=$&half fall=1
if t_release < 0
  echo "error: the sequencer never released the preset"
else
  let t_from = t_release + 0.3u
  let t_to = t_release + 0.8u
  meas tran idd_avg avg i(vdd) from=$&t_from to=$&t_to
  meas tran ipin_avg avg i(vpin) from=$&t_from to=$&t_to
  let release = (t_release - t_en) * 1e6
  let idd = -idd_avg * 1e3
  let ipin = ipin_avg * 1e6
  echo "preset_release_us = $&release"
  echo "idd_ma = $&idd"
  echo "ibias_pin_ua = $&ipin"
end
rusage time
.endc
.end
