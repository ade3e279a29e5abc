scrib_seq setup time of a rising EN against CLK

vdd vdd 0 {vdd}
vss vss 0 0

* clock, 100 ps edges, first rising through half the supply at 3 ns
vclk clksrc 0 pulse(0 {vdd} 2.95n 100p 100p 4.9n 10n)

* copies of the sequencer, each with its own 50 ohm clock and 1 kohm enable pins
* The enable of copy k crosses half the supply 125 + k*25 ps ahead of the 3 ns clock edge, which
* spans the setup times at ss, tt and ff.
ven0 ensrc0 0 pwl(0 0 2.8250n 0 2.9250n {vdd})
ven1 ensrc1 0 pwl(0 0 2.8000n 0 2.9000n {vdd})
ven2 ensrc2 0 pwl(0 0 2.7750n 0 2.8750n {vdd})
ven3 ensrc3 0 pwl(0 0 2.7500n 0 2.8500n {vdd})
ven4 ensrc4 0 pwl(0 0 2.7250n 0 2.8250n {vdd})
ven5 ensrc5 0 pwl(0 0 2.7000n 0 2.8000n {vdd})
ven6 ensrc6 0 pwl(0 0 2.6750n 0 2.7750n {vdd})
ven7 ensrc7 0 pwl(0 0 2.6500n 0 2.7500n {vdd})

rclk0 clksrc clk0 50
ren0 ensrc0 en0 1k
xdut0 clk0 en0 bias_en0 clk_en0 preset0 vdd vss scrib_seq
cl_bias0 bias_en0 0 10f
cl_clk_en0 clk_en0 0 10f
cl_preset0 preset0 0 20f
rclk1 clksrc clk1 50
ren1 ensrc1 en1 1k
xdut1 clk1 en1 bias_en1 clk_en1 preset1 vdd vss scrib_seq
cl_bias1 bias_en1 0 10f
cl_clk_en1 clk_en1 0 10f
cl_preset1 preset1 0 20f
rclk2 clksrc clk2 50
ren2 ensrc2 en2 1k
xdut2 clk2 en2 bias_en2 clk_en2 preset2 vdd vss scrib_seq
cl_bias2 bias_en2 0 10f
cl_clk_en2 clk_en2 0 10f
cl_preset2 preset2 0 20f
rclk3 clksrc clk3 50
ren3 ensrc3 en3 1k
xdut3 clk3 en3 bias_en3 clk_en3 preset3 vdd vss scrib_seq
cl_bias3 bias_en3 0 10f
cl_clk_en3 clk_en3 0 10f
cl_preset3 preset3 0 20f
rclk4 clksrc clk4 50
ren4 ensrc4 en4 1k
xdut4 clk4 en4 bias_en4 clk_en4 preset4 vdd vss scrib_seq
cl_bias4 bias_en4 0 10f
cl_clk_en4 clk_en4 0 10f
cl_preset4 preset4 0 20f
rclk5 clksrc clk5 50
ren5 ensrc5 en5 1k
xdut5 clk5 en5 bias_en5 clk_en5 preset5 vdd vss scrib_seq
cl_bias5 bias_en5 0 10f
cl_clk_en5 clk_en5 0 10f
cl_preset5 preset5 0 20f
rclk6 clksrc clk6 50
ren6 ensrc6 en6 1k
xdut6 clk6 en6 bias_en6 clk_en6 preset6 vdd vss scrib_seq
cl_bias6 bias_en6 0 10f
cl_clk_en6 clk_en6 0 10f
cl_preset6 preset6 0 20f
rclk7 clksrc clk7 50
ren7 ensrc7 en7 1k
xdut7 clk7 en7 bias_en7 clk_en7 preset7 vdd vss scrib_seq
cl_bias7 bias_en7 0 10f
cl_clk_en7 clk_en7 0 10f
cl_preset7 preset7 0 20f

.control
save v(vdd) v(bias_en0) v(bias_en1) v(bias_en2) v(bias_en3) v(bias_en4) v(bias_en5) v(bias_en6) v(bias_en7)
tran 100p 8n

* A copy has woken on the 3 ns edge when its bias_en is high at 7.5 ns. The setup time is taken
* halfway between the last copy that missed the edge and the first that woke.
let half = mean(v(vdd))/2
let missed = 0
meas tran woke0 find v(bias_en0) at=7.5n
if woke0 < half
  let missed = missed + 1
end
meas tran woke1 find v(bias_en1) at=7.5n
if woke1 < half
  let missed = missed + 1
end
meas tran woke2 find v(bias_en2) at=7.5n
if woke2 < half
  let missed = missed + 1
end
meas tran woke3 find v(bias_en3) at=7.5n
if woke3 < half
  let missed = missed + 1
end
meas tran woke4 find v(bias_en4) at=7.5n
if woke4 < half
  let missed = missed + 1
end
meas tran woke5 find v(bias_en5) at=7.5n
if woke5 < half
  let missed = missed + 1
end
meas tran woke6 find v(bias_en6) at=7.5n
if woke6 < half
  let missed = missed + 1
end
meas tran woke7 find v(bias_en7) at=7.5n
if woke7 < half
  let missed = missed + 1
end
let setup_ps = 125 + (missed - 0.5)*25

* The count means a setup time only if every copy that woke led the edge by more than every copy
* that missed it.
let out_of_order = 0
if woke0 > half & woke1 < half
  let out_of_order = 1
end
if woke1 > half & woke2 < half
  let out_of_order = 1
end
if woke2 > half & woke3 < half
  let out_of_order = 1
end
if woke3 > half & woke4 < half
  let out_of_order = 1
end
if woke4 > half & woke5 < half
  let out_of_order = 1
end
if woke5 > half & woke6 < half
  let out_of_order = 1
end
if woke6 > half & woke7 < half
  let out_of_order = 1
end
let woke_last = 0
if woke7 > half
  let woke_last = 1
end
if out_of_order = 1
  echo "error: a copy woke on the edge while a copy whose EN rose earlier missed it"
else
  if woke_last = 1 & missed > 0
    echo "en_setup_ps = $&setup_ps"
  else
    echo "error: the setup time lies outside the range of the copies"
  end
end
rusage time
.endc

.end
