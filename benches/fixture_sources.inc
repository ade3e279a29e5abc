* SCRIB bench fixture: supply, reference current, source impedance and load

* Every run starts from power-up (tran with uic), because the clocked circuit has no well-posed
* operating point at most corners. The supply ramps in 10 ns and the filter nodes start at the
* common mode that the preset holds them at.
vdd vdd 0 pwl(0 0 10n {vdd})
.ic v(in)=0.6 v(xdut.xcore.a)=0.6 v(xdut.xcore.b)=0.6 v(xdut.xcore.r1)=0.6 v(xdut.xcore.r2)=0.6
rclk clk_source clk 50

* reference returned to VDD
iref vdd ibias_pin 10u
rref vdd ibias_pin 1meg
vpin ibias_pin ibias 0

rin src in 1k
cload out 0 1p
xdut in out clk en ibias vdd 0 scrib
