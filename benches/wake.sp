SCRIB wake-up with 100 mV held at the input
.include $ROOT/benches/fixture_event.inc
vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)

.param held = 0.1
* EN rises at 0.2 us, once the power-up has settled
ven en 0 pwl(0 0 200n 0 200.1n {vdd})
vsrc src 0 {0.6 + held}

.control
save v(xdut.phi1) v(out) v(en)
set wr_singlescale
set wr_vecnames
tran 0.1n 2.8u 0 0.2n uic
wrdata wake_held.txt v(xdut.phi1) v(out) v(en)

* companion run at the common mode gives the settled reference. It stops 1.3 us after EN: its
* output is then within about 1 mV of its end value, which moves the 1 mV band by about 1 %.
alterparam held = 0
reset
tran 0.1n 1.5u 0 0.2n uic
wrdata wake_rest.txt v(xdut.phi1) v(out) v(en)
rusage time
.endc
.end
