scrib_clkgen block bench

* supply
vdd vdd 0 {vdd}
vss vss 0 0

* clock pin, 50 ohm, 100 ps edges
* low until 100 ns, high until 200 ns, then 100 MHz with the rising edges at 205 ns, 215 ns and so on
vclk clksrc 0 pwl(0 0 100n 0 100.1n {vdd} 200n {vdd} 200.1n 0 205n 0 205.1n {vdd} 210n {vdd} r=200n)
rclk clksrc clk 50

* enable from the sequencer, 300 ps after a rising CLK edge as a flip-flop would give it
* after 350 ns it toggles 50 ps from CLK edges, on both sides, to look for overlap and runt phases
venable ensrc 0 pwl(0 0 205.3n 0 205.4n {vdd} 354.95n {vdd} 355.05n 0 364.85n 0 364.95n {vdd}
+ 379.85n {vdd} 379.95n 0 389.85n 0 389.95n {vdd} 399.95n {vdd} 400.05n 0 414.95n 0 415.05n {vdd})
renable ensrc clk_en 1k

xdut clk clk_en phi1 phi1b phi2 phi2b vdd vss scrib_clkgen

* load: the extracted core
* The phases drive the drawn core itself, its phase bus, switches and bootstraps as extracted, so
* make extract must run first. The core and its bias have a supply of their own, so i(vdd) is the
* clock generator's current alone.
.include $ROOT/build/extracted/scrib_core.spice
vdd_core vdd_core 0 {vdd}
iref vdd_core ibias 10u
vin in_src 0 0.6
rin in_src in 1k
xbias ibias vdd_core vbn vdd_core vss scrib_bias
xcore in out phi1 phi1b phi2 phi2b vdd_core vdd_core vbn vdd_core vss scrib_core
cload out 0 1p

* The core has no operating point at some corners, so the run starts from zero with its
* floating nodes at the common mode, long before the first measure.
.ic v(xcore.a)=0.6 v(xcore.b)=0.6 v(xcore.r1)=0.6 v(xcore.r2)=0.6

.control
save v(phi1) v(phi1b) v(phi2) v(phi2b) v(vdd) i(vdd)
tran 5p 430n 0 5p uic

let supply = mean(v(vdd))
let half = supply/2
let low = supply*0.1
let high = supply*0.9

* non-overlap at VDD/2 after the phases have settled
let t1f = -1
let t2r = -1
let t2f = -1
let t1r = -1
meas tran t1f when v(phi1)=$&half fall=1 from=300n
meas tran t2r when v(phi2)=$&half rise=1 from=300n
meas tran t2f when v(phi2)=$&half fall=1 from=300n
meas tran t1r when v(phi1)=$&half rise=1 from=300n

* enclosure of each phase by its phib
* One pulse of each phase, its first rise after 300 ns, the fall after it and the next rise.
* phib's rise is searched from the pulse's rise and its fall from the pulse's fall, so a phib
* that lets go early or takes hold late reads negative.
let p1f = -1
let p1r2 = -1
let p2f = -1
let p2r2 = -1
meas tran p1f when v(phi1)=$&half fall=1 from=$&t1r
meas tran p1r2 when v(phi1)=$&half rise=2 from=300n
meas tran p2f when v(phi2)=$&half fall=1 from=$&t2r
meas tran p2r2 when v(phi2)=$&half rise=2 from=300n
let t1bf = -1
let t1br = -1
let t2bf = -1
let t2br = -1
meas tran t1br when v(phi1b)=$&half rise=1 from=$&t1r
meas tran t1bf when v(phi1b)=$&half fall=1 from=$&p1f
meas tran t2br when v(phi2b)=$&half rise=1 from=$&t2r
meas tran t2bf when v(phi2b)=$&half fall=1 from=$&p2f

* 10-90% edges of the four outputs
let e1r = -1
let e1f = -1
let e1br = -1
let e1bf = -1
let e2r = -1
let e2f = -1
let e2br = -1
let e2bf = -1
meas tran e1r trig v(phi1) val=$&low rise=1 from=300n targ v(phi1) val=$&high rise=1 from=300n
meas tran e1f trig v(phi1) val=$&high fall=1 from=300n targ v(phi1) val=$&low fall=1 from=300n
meas tran e1br trig v(phi1b) val=$&low rise=1 from=300n targ v(phi1b) val=$&high rise=1 from=300n
meas tran e1bf trig v(phi1b) val=$&high fall=1 from=300n targ v(phi1b) val=$&low fall=1 from=300n
meas tran e2r trig v(phi2) val=$&low rise=1 from=300n targ v(phi2) val=$&high rise=1 from=300n
meas tran e2f trig v(phi2) val=$&high fall=1 from=300n targ v(phi2) val=$&low fall=1 from=300n
meas tran e2br trig v(phi2b) val=$&low rise=1 from=300n targ v(phi2b) val=$&high rise=1 from=300n
meas tran e2bf trig v(phi2b) val=$&high fall=1 from=300n targ v(phi2b) val=$&low fall=1 from=300n

* supply currents
* clocked over ten periods, then off with CLK low and with CLK high
meas tran iclocked avg i(vdd) from=250n to=350n
meas tran ioff_low avg i(vdd) from=60n to=100n
meas tran ioff_high avg i(vdd) from=160n to=200n

* shortest phase while the enable toggles, the first three whole pulses of each
let w11 = -1
let w12 = -1
let w13 = -1
let w21 = -1
let w22 = -1
let w23 = -1
meas tran w11 trig v(phi1) val=$&half rise=1 from=352n targ v(phi1) val=$&half fall=1 from=352n
meas tran w12 trig v(phi1) val=$&half rise=2 from=352n targ v(phi1) val=$&half fall=2 from=352n
meas tran w13 trig v(phi1) val=$&half rise=3 from=352n targ v(phi1) val=$&half fall=3 from=352n
meas tran w21 trig v(phi2) val=$&half rise=1 from=356n targ v(phi2) val=$&half fall=1 from=356n
meas tran w22 trig v(phi2) val=$&half rise=2 from=356n targ v(phi2) val=$&half fall=2 from=356n
meas tran w23 trig v(phi2) val=$&half rise=3 from=356n targ v(phi2) val=$&half fall=3 from=356n

* overlap, the larger of the two phases where both are high
* from 100 ns on, after the start from zero
let both = (v(phi1) + v(phi2) - abs(v(phi1) - v(phi2)))/2
meas tran overlap_max max both from=100n
let overlap_mv = overlap_max*1e3

* figures
* a measure that missed its event keeps -1, and then its figure is not printed
let ok = 1
if t1f < 0 | t2r < 0 | t2f < 0 | t1r < 0
  let ok = 0
end
if p1f < 0 | p1r2 < 0 | p2f < 0 | p2r2 < 0 | t1bf < 0 | t1br < 0 | t2bf < 0 | t2br < 0
  let ok = 0
end
if e1r < 0 | e1f < 0 | e1br < 0 | e1bf < 0 | e2r < 0 | e2f < 0 | e2br < 0 | e2bf < 0
  let ok = 0
end
if w11 <= 0 | w12 <= 0 | w13 <= 0 | w21 <= 0 | w22 <= 0 | w23 <= 0
  let ok = 0
end
if ok = 0
  echo "error: a phase edge was not found"
else
  let nonoverlap_12_ps = (t2r - t1f)*1e12
  let nonoverlap_21_ps = (t1r - t2f)*1e12
  * the first phase 2 rise after 300 ns follows the first phase 1 fall there
  if t2r < t1f | t1r < t2f
    echo "error: phase order"
    let ok = 0
  end
  let edges = vector(8)
  let edges[0] = e1r
  let edges[1] = e1f
  let edges[2] = e1br
  let edges[3] = e1bf
  let edges[4] = e2r
  let edges[5] = e2f
  let edges[6] = e2br
  let edges[7] = e2bf
  let edge_max_ps = vecmax(edges)*1e12
  let widths = vector(6)
  let widths[0] = w11
  let widths[1] = w12
  let widths[2] = w13
  let widths[3] = w21
  let widths[4] = w22
  let widths[5] = w23
  let phase_min_ps = vecmin(widths)*1e12
  echo "nonoverlap_12_ps = $&nonoverlap_12_ps"
  echo "nonoverlap_21_ps = $&nonoverlap_21_ps"
  let lead_1_ps = (p1r2 - t1bf)*1e12
  let lag_1_ps = (t1br - p1f)*1e12
  let lead_2_ps = (p2r2 - t2bf)*1e12
  let lag_2_ps = (t2br - p2f)*1e12
  let lead_min_ps = lead_1_ps
  if lead_2_ps < lead_min_ps
    let lead_min_ps = lead_2_ps
  end
  let lag_min_ps = lag_1_ps
  if lag_2_ps < lag_min_ps
    let lag_min_ps = lag_2_ps
  end
  echo "lead_1_ps = $&lead_1_ps"
  echo "lag_1_ps = $&lag_1_ps"
  echo "lead_2_ps = $&lead_2_ps"
  echo "lag_2_ps = $&lag_2_ps"
  echo "lead_min_ps = $&lead_min_ps"
  echo "lag_min_ps = $&lag_min_ps"
  echo "edge_max_ps = $&edge_max_ps"
  echo "phase_min_ps = $&phase_min_ps"
end
let idd_ua = -iclocked*1e6
let ioff_na = -ioff_low*1e9
if -ioff_high*1e9 > ioff_na
  let ioff_na = -ioff_high*1e9
end
echo "overlap_mv = $&overlap_mv"
echo "idd_ua = $&idd_ua"
echo "ioff_na = $&ioff_na"
rusage time
.endc

.end
