SCRIB impulse response at the end of phase 1
.include $ROOT/benches/fixture_event.inc
vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)

* The impulse comes 2.5 us after EN, once the wake-up tail has died out, so the samples just
* before it give the baseline of the same run and no second run is needed. It is raised over
* one whole phase 1.
.param imp = 0.2
.param t_imp = 2527.5n
ven en 0 pwl(0 0 20n 0 20.1n {vdd})
vsrc src 0 pwl(0 0.6 {t_imp} 0.6 {t_imp + 0.1n} {0.6 + imp} {t_imp + 10n} {0.6 + imp} {t_imp + 10.1n} 0.6)

* ngspice's default charge tolerance, 1e-14, in place of the configuration's 1e-13: the branch
* capacitors hold about 3e-14 C, so at 1e-13 their steps are no longer set by reltol, and the
* impulse figures miss the accuracy rule at tt (runs/impulse_accuracy_ci.csv). This line comes
* after the configuration's and overrides it.
.option chgtol=1e-14

* XSPICE drops trtol to 1. At 3 the impulse figures still meet the accuracy rule at tt, ss and ff
* (runs/impulse_accuracy_ci.csv), and 5 misses it at tt.
.control
set xtrtol=3
save v(xdut.phi1) v(out) v(src) v(in) v(xdut.xcore.a) v(xdut.xcore.b)
set wr_singlescale
set wr_vecnames
tran 0.1n 5.6u 0 0.2n uic
wrdata impulse.txt v(xdut.phi1) v(out) v(src) v(in) v(xdut.xcore.a) v(xdut.xcore.b)
rusage time
.endc
.end
