SCRIB third harmonic, 200 mVpp at 390.625 kHz
.include $ROOT/benches/fixture_event.inc
vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)

ven en 0 pwl(0 0 20n 0 20.1n {vdd})
vsrc src 0 sin(0.6 0.1 390.625k)

* The largest step stays 0.2 ns: at 0.5 ns HD3 reads 0.14 dB lower, where the configuration's
* chgtol 1e-13 alone moves it by 0.03 dB (runs/settings_check.csv).
.control
save v(xdut.phi1) v(out)
set wr_singlescale
set wr_vecnames
tran 0.1n 4.21u 0 0.2n uic
wrdata hd3.txt v(xdut.phi1) v(out)
rusage time
.endc
.end
