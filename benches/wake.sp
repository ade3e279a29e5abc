SCRIB wake-up with 100 mV held at the input
.include $ROOT/benches/fixture_event.inc
vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)

.param held = 0.1
* EN rises at 0.2 us, once the power-up has settled
ven en 0 pwl(0 0 200n 0 200.1n {vdd})

* settled reference from the same run
* The event model's Icarus run can't be started twice in one ngspice process, so there is no
* companion run. IN returns to the common mode 2.6 us after EN, and the output's level 1.2 to
* 1.5 us later, within about 0.4 mV of its end value, is the reference.
.param t_return = 2800n
vsrc src 0 pwl(0 {0.6 + held} {t_return} {0.6 + held} {t_return + 0.1n} 0.6)

* XSPICE drops trtol to 1 in a circuit with event-driven devices. The settling time moves by one
* clock period at trtol 7 and the run takes two thirds of the time, so 7 is restored here. The
* transfer figures need trtol 1 (runs/impulse_accuracy.csv). With the configuration's chgtol 1e-13
* and a 0.5 ns largest step, the settling time at tt is that of chgtol 1e-14 and 0.2 ns, with
* under half the timepoints (runs/settings_check.csv).
.control
set xtrtol=7
save v(xdut.phi1) v(out) v(en) v(src)
set wr_singlescale
set wr_vecnames
tran 0.1n 4.3u 0 0.5n uic
wrdata wake.txt v(xdut.phi1) v(out) v(en) v(src)
rusage time
.endc
.end
