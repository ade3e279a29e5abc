SCRIB main function, 390.625 kHz tone with a 6 MHz blocker
.include $ROOT/benches/fixture_event.inc
vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)

ven en 0 pwl(0 0 20n 0 20.1n {vdd})
vtone tone 0 sin(0.6 0.1 390.625k)
vblock src tone sin(0 0.1 6meg)

* XSPICE drops trtol to 1. At 3 the rejection moves by under 0.01 dB and the stress margin by under
* 0.6 mV at tt, ss and ff (runs/function_accuracy.csv), and the run takes about a fifth less time.
* With the configuration's chgtol 1e-13 and a 0.5 ns largest step, the run takes half the
* timepoints of chgtol 1e-14 and 0.2 ns; the rejection moves by under 0.01 dB and the stress
* margin by up to 2.1 mV toward less stress at tt, ss and ff (runs/settings_check.csv).
.control
set xtrtol=3
save v(xdut.phi1) v(out) v(in)
.include $ROOT/benches/stress.inc
set wr_singlescale
set wr_vecnames
tran 0.1n 3.81u 0 0.5n uic
wrdata function.txt v(xdut.phi1) v(out) v(in)
.include $ROOT/benches/stress_measure.inc
rusage time
.endc
.end
