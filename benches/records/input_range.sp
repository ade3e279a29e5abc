SCRIB input range, a slow ramp of IN on the running filter
.include $ROOT/benches/fixture_event.inc
vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)

ven en 0 pwl(0 0 20n 0 20.1n {vdd})

* IN sits at the common mode until the filter has woken, then falls to 0.2 V and rises to 1.0 V.
* At 0.13 V/us the filter lags IN by about 30 mV, but B and OUT move together, and OUT - B is
* what is judged.
vsrc src 0 pwl(0 0.6 1.5u 0.6 4.5u 0.2 10.5u 1.0)

.control
set xtrtol=7
save v(xdut.phi1) v(out) v(in) v(xdut.xcore.b)
set wr_singlescale
set wr_vecnames
tran 0.1n 10.5u 0 0.2n uic
wrdata input_range.txt v(xdut.phi1) v(out) v(in) v(xdut.xcore.b)
rusage time
.endc
.end
