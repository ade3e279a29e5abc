SCRIB impulse response at the end of phase 1
.include $ROOT/benches/fixture_event.inc
vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)

* enable at 20 ns, impulse 0.5 us later, raised over one whole phase 1
.param imp = 0.2
.param t_imp = 527.5n
ven en 0 pwl(0 0 20n 0 20.1n {vdd})
vsrc src 0 pwl(0 0.6 {t_imp} 0.6 {t_imp + 0.1n} {0.6 + imp} {t_imp + 10n} {0.6 + imp} {t_imp + 10.1n} 0.6)

.control
save v(xdut.phi1) v(out) v(src) v(in) v(xdut.xcore.a) v(xdut.xcore.b)
set wr_singlescale
set wr_vecnames

* companion run without the impulse gives the baseline
alterparam imp = 0
reset
tran 0.1n 3.6u 0 0.2n uic
wrdata impulse_base.txt v(xdut.phi1) v(out) v(src) v(in) v(xdut.xcore.a) v(xdut.xcore.b)

alterparam imp = 0.2
reset
tran 0.1n 3.6u 0 0.2n uic
wrdata impulse_step.txt v(xdut.phi1) v(out) v(src) v(in) v(xdut.xcore.a) v(xdut.xcore.b)
rusage time
.endc
.end
