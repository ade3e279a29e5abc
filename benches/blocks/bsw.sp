scrib_bsw block bench

* static phase driver for the power-down copy
.subckt bench_driver in out vdd vss
xn1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp1 mid in vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn2 out mid vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xp2 out mid vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
cw_mid mid vss 1f
cw_out out vss 5f
.ends bench_driver

* amplifier on a tap, as OUT holds the taps of three switches in the core
* Its own bias copy, 1 pF load and the C1 branch, input held at the level of the tap.
.subckt bench_tap out vdd vss level=0.6
vlevel in vss {level}
iref vdd ibias 10u
rref vdd ibias 1meg
xbias ibias vdd vbn vdd vss scrib_bias
xamp in out vdd vbn vdd vss scrib_amp
cload out vss 1p
c1 out a 2.2p
ca a vss 0.35p
rdc a vss 1g
.ends bench_tap

* clock and enable
* The phases come from the clock generator itself, phase 1 high from about 2 ns in each 10 ns.
* One copy drives each switch under test on phase 1, with wire and a second switch's gates as load.
vdd vdd 0 {vdd}
vclk clksrc 0 pulse(0 {vdd} 1.4n 100p 100p 4.9n 10n)
rclk clksrc clk 50
ven clk_en 0 pwl(0 0 0.5n 0 0.6n {vdd})
vddtap vddtap 0 {vdd}

* on-resistance at 0.4, 0.6 and 0.8 V with 10 mV across the switch
vdd04 vdd04 0 {vdd}
xck04 clk clk_en phi04 phib04 p2_04 p2b_04 vdd04 0 scrib_clkgen
cl04 phi04 0 10f
cl04b phib04 0 10f
cl04p p2_04 0 10f
cl04pb p2b_04 0 10f
xtap04 out04 vddtap 0 bench_tap level=0.4
vtap04 out04 tap04 0
va04 a04 0 0.395
vb04 b04 0 0.405
x04 a04 b04 tap04 phi04 phib04 vdd04 0 scrib_bsw

vdd06 vdd06 0 {vdd}
vdd06d vdd06d 0 {vdd}
xck06 clk clk_en phi06 phib06 p2_06 p2b_06 vdd06d 0 scrib_clkgen
cl06 phi06 0 10f
cl06b phib06 0 10f
cl06p p2_06 0 10f
cl06pb p2b_06 0 10f
xtap06 out06 vddtap 0 bench_tap level=0.6
vtap06 out06 tap06 0
va06 a06 0 0.595
vb06 b06 0 0.605
x06 a06 b06 tap06 phi06 phib06 vdd06 0 scrib_bsw

vdd08 vdd08 0 {vdd}
xck08 clk clk_en phi08 phib08 p2_08 p2b_08 vdd08 0 scrib_clkgen
cl08 phi08 0 10f
cl08b phib08 0 10f
cl08p p2_08 0 10f
cl08pb p2b_08 0 10f
xtap08 out08 vddtap 0 bench_tap level=0.8
vtap08 out08 tap08 0
va08 a08 0 0.795
vb08 b08 0 0.805
x08 a08 b08 tap08 phi08 phib08 vdd08 0 scrib_bsw

* capacitance at a and injection into b share one clock generator and one tap
xckci clk clk_en phici phibci p2_ci p2b_ci vdd 0 scrib_clkgen
cl2ci p2_ci 0 10f
cl2cib p2b_ci 0 10f
xtapci outci vddtap 0 bench_tap level=0.6

* capacitance at a from 50 mV steps with b open, on phase at 53 ns, off phase at 59 ns
vacap acap 0 pwl(0 0.6 53n 0.6 53.1n 0.65 59n 0.65 59.1n 0.6)
vtapcap outci tapcap 0
cw_bcap bcap 0 1f
xcap acap bcap tapcap phici phibci vdd 0 scrib_bsw

* injection into 100 fF on b, a at 0.6 V through 1 kohm
vainj ainj_src 0 0.6
rainj ainj_src ainj 1k
vtapinj outci tapinj 0
cbinj binj 0 100f
xinj ainj binj tapinj phici phibci vdd 0 scrib_bsw

* power-down, phi held low and phib high, the switch on its own supply
vpd_phi pd_phi_src 0 0
vpd_phib pd_phib_src 0 {vdd}
xdrvpda pd_phi_src phipd vdd 0 bench_driver
xdrvpdb pd_phib_src phibpd vdd 0 bench_driver
vddpd vddpd 0 {vdd}
vapd apd 0 0.8
vbpd bpd 0 0.4
vtappd tappd 0 0.8
xpd apd bpd tappd phipd phibpd vddpd 0 scrib_bsw

.control
* operating point by a short supply ramp
* At ss, -40 C the four clock generators' off stacks leave the DC problem too stiff for gmin and
* source stepping, and the default transient search with 100 ns steps fails as well. The search
* runs 1 us, so the bias of each tap amplifier (2 pF on vbn) has settled before the clock starts.
optran 1 1 1 1n 1u 5n
save vdd04 vdd06 vdd08 a04 b04 tap04 a06 b06 tap06 a08 b08 tap08 phi04 phib04 phi06 phib06 phi08 phib08 binj
save i(vdd06) i(vdd06d) i(vtap04) i(vtap06) i(vtap08) i(vacap) i(vb04) i(vb06) i(vb08)
save i(vddpd) i(vbpd) xpd.g
save x04.g x04.ct x04.cb x04.x x04.xk x04.mid
save x06.g x06.ct x06.cb x06.x x06.xk x06.mid x08.g x08.ct x08.cb x08.x x08.xk x08.mid
tran 10p 100n

* on-resistance late in the on phase of the ninth cycle
meas tran ib04 avg i(vb04) from=85.5n to=86.0n
meas tran ib06 avg i(vb06) from=85.5n to=86.0n
meas tran ib08 avg i(vb08) from=85.5n to=86.0n
let ron_04_kohm = 0.01 / abs(ib04) / 1000
let ron_06_kohm = 0.01 / abs(ib06) / 1000
let ron_08_kohm = 0.01 / abs(ib08) / 1000
echo "ron_04_kohm = $&ron_04_kohm"
echo "ron_06_kohm = $&ron_06_kohm"
echo "ron_08_kohm = $&ron_08_kohm"

* charge per 50 mV step at a
meas tran qon integ i(vacap) from=52.9n to=54.5n
meas tran qoff integ i(vacap) from=58.9n to=60.5n
let c_on_ff = abs(qon) / 0.05 * 1e15
let c_off_ff = abs(qoff) / 0.05 * 1e15
echo "c_on_ff = $&c_on_ff"
echo "c_off_ff = $&c_off_ff"

* tap charge over five whole cycles
meas tran qtap04 integ i(vtap04) from=50n to=100n
meas tran qtap06 integ i(vtap06) from=50n to=100n
meas tran qtap08 integ i(vtap08) from=50n to=100n
let tap_charge_fc = qtap06 / 5 * 1e15
let tap_current_ua = tap_charge_fc * 1e-15 * 100e6 * 1e6
let tap_charge_04_fc = qtap04 / 5 * 1e15
let tap_charge_08_fc = qtap08 / 5 * 1e15
echo "tap_charge_fc = $&tap_charge_fc"
echo "tap_current_ua = $&tap_current_ua"
echo "tap_charge_04_fc = $&tap_charge_04_fc"
echo "tap_charge_08_fc = $&tap_charge_08_fc"

* injection at the turn-off of the ninth cycle
meas tran vb_before find v(binj) at=86.4n
meas tran vb_after find v(binj) at=88.5n
let inject_fc = (vb_after - vb_before) * 100e-15 * 1e15
echo "inject_fc = $&inject_fc"

* gate rise in the ninth cycle, the slower of a at 0.6 and 0.8 V
meas tran vsup find v(vdd06) at=50n
let vhalf = vsup / 2
meas tran g06_final find v(x06.g) at=86.4n
meas tran g08_final find v(x08.g) at=86.4n
let g06_90 = 0.9 * g06_final
let g08_90 = 0.9 * g08_final
meas tran t06_phi when v(phi06)=vhalf rise=9
meas tran t08_phi when v(phi08)=vhalf rise=9
meas tran t06_g90 when v(x06.g)=g06_90 rise=9
meas tran t08_g90 when v(x08.g)=g08_90 rise=9
let gate_rise_ps = (t06_g90 - t06_phi) * 1e12
let rise08_ps = (t08_g90 - t08_phi) * 1e12
if rise08_ps > gate_rise_ps
  let gate_rise_ps = rise08_ps
end
echo "gate_rise_ps = $&gate_rise_ps"

* supply of one switch and of its clock generator, five whole cycles
meas tran q06 integ i(vdd06) from=50n to=100n
meas tran q06d integ i(vdd06d) from=50n to=100n
let idd_switch_ua = -q06 / 50e-9 * 1e6
let idd_clkgen_ua = -q06d / 50e-9 * 1e6
echo "idd_switch_ua = $&idd_switch_ua"
echo "idd_clkgen_ua = $&idd_clkgen_ua"

* lowest bottom plate, which falls below VSS if it floats while the gate is lifted
let cb_min_mv = vecmin(v(x04.cb))
if vecmin(v(x06.cb)) < cb_min_mv
  let cb_min_mv = vecmin(v(x06.cb))
end
if vecmin(v(x08.cb)) < cb_min_mv
  let cb_min_mv = vecmin(v(x08.cb))
end
let cb_min_mv = 1000 * cb_min_mv
echo "cb_min_mv = $&cb_min_mv"

* power-down current of the switch and its gate
meas tran qpd integ i(vddpd) from=50n to=100n
meas tran gate_pd max v(xpd.g) from=50n to=100n
meas tran ileak_pd avg i(vbpd) from=50n to=100n
let ipd_na = abs(qpd) / 50e-9 * 1e9
let gate_pd_mv = gate_pd * 1000
let off_leak_pa = abs(ileak_pd) * 1e12
echo "ipd_na = $&ipd_na"
echo "gate_pd_mv = $&gate_pd_mv"
echo "off_leak_pa = $&off_leak_pa"

* stress over every terminal pair, a at 0.8, 0.6 and 0.4 V
define vpk(x,y) vecmax(abs(x-y))
set pairs = ( xmsw_gs xmsw_gd xmsw_ds xmsw_sb xmsw_db )
set pairs = ( $pairs xmchg_gs xmchg_gd xmchg_ds xmchg_sb xmchg_gb )
set pairs = ( $pairs xmbot_gs xmbot_gd xmbot_ds xmbot_db xmbot_gb )
set pairs = ( $pairs xmin_gs xmin_gd xmin_ds xmin_sb xmin_db )
set pairs = ( $pairs xmtop_gs xmtop_gd xmtop_ds xmtop_db xmtop_gb )
set pairs = ( $pairs xmxg_gs xmxg_gd xmxg_ds xmxg_sb xmxg_db )
set pairs = ( $pairs xmxk_gs xmxk_gd xmxk_ds xmxk_sb xmxk_db xmxk_gb )
set pairs = ( $pairs xmxc_gs xmxc_gd xmxc_ds xmxc_sb xmxc_db xmxc_gb )
set pairs = ( $pairs xmxp_gs xmxp_gd xmxp_ds xmxp_db xmxp_gb )
set pairs = ( $pairs xmdu_gs xmdu_gd xmdu_ds xmdu_db xmdu_gb )
set pairs = ( $pairs xmdl_gs xmdl_gd xmdl_ds xmdl_db xmdl_gb )
set pairs = ( $pairs xmmid_gs xmmid_gd xmmid_ds xmmid_db xmmid_gb )
set pairs = ( $pairs xiso_pn )
let worst = 0
let worst_index = 0
let gate_bulk_max_v = 0
foreach k 08 06 04
  let pk = vector(63)
  let pk[0] = vpk(v(x{$k}.g), v(b$k))
  let pk[1] = vpk(v(x{$k}.g), v(a$k))
  let pk[2] = vpk(v(a$k), v(b$k))
  let pk[3] = vpk(v(b$k), 0)
  let pk[4] = vpk(v(a$k), 0)
  let pk[5] = vpk(v(x{$k}.g), v(vdd$k))
  let pk[6] = vpk(v(x{$k}.g), v(x{$k}.ct))
  let pk[7] = vpk(v(x{$k}.ct), v(vdd$k))
  let pk[8] = vpk(v(vdd$k), v(x{$k}.ct))
  let pk[9] = vpk(v(x{$k}.g), v(x{$k}.ct))
  let pk[10] = vpk(v(phib$k), 0)
  let pk[11] = vpk(v(phib$k), v(x{$k}.cb))
  let pk[12] = vpk(v(x{$k}.cb), 0)
  let pk[13] = vpk(v(x{$k}.cb), 0)
  let pk[14] = vpk(v(phib$k), 0)
  let pk[15] = vpk(v(x{$k}.g), v(x{$k}.cb))
  let pk[16] = vpk(v(x{$k}.g), v(tap$k))
  let pk[17] = vpk(v(tap$k), v(x{$k}.cb))
  let pk[18] = vpk(v(x{$k}.cb), 0)
  let pk[19] = vpk(v(tap$k), 0)
  let pk[20] = vpk(v(x{$k}.x), v(x{$k}.ct))
  let pk[21] = vpk(v(x{$k}.x), v(x{$k}.g))
  let pk[22] = vpk(v(x{$k}.g), v(x{$k}.ct))
  let pk[23] = vpk(v(x{$k}.g), v(x{$k}.ct))
  let pk[24] = vpk(v(x{$k}.x), v(x{$k}.ct))
  let pk[25] = vpk(v(x{$k}.g), v(x{$k}.cb))
  let pk[26] = vpk(v(x{$k}.g), v(x{$k}.x))
  let pk[27] = vpk(v(x{$k}.x), v(x{$k}.cb))
  let pk[28] = vpk(v(x{$k}.cb), 0)
  let pk[29] = vpk(v(x{$k}.x), 0)
  let pk[30] = vpk(v(phi$k), v(x{$k}.cb))
  let pk[31] = vpk(v(phi$k), v(x{$k}.xk))
  let pk[32] = vpk(v(x{$k}.xk), v(x{$k}.cb))
  let pk[33] = vpk(v(x{$k}.cb), 0)
  let pk[34] = vpk(v(x{$k}.xk), 0)
  let pk[35] = vpk(v(phi$k), 0)
  let pk[36] = vpk(v(vdd$k), v(x{$k}.xk))
  let pk[37] = vpk(v(vdd$k), v(x{$k}.x))
  let pk[38] = vpk(v(x{$k}.x), v(x{$k}.xk))
  let pk[39] = vpk(v(x{$k}.xk), 0)
  let pk[40] = vpk(v(x{$k}.x), 0)
  let pk[41] = vpk(v(vdd$k), 0)
  let pk[42] = vpk(v(x{$k}.g), v(vdd$k))
  let pk[43] = vpk(v(x{$k}.g), v(x{$k}.x))
  let pk[44] = vpk(v(x{$k}.x), v(vdd$k))
  let pk[45] = vpk(v(x{$k}.x), v(vdd$k))
  let pk[46] = vpk(v(x{$k}.g), v(vdd$k))
  let pk[47] = vpk(v(vdd$k), v(x{$k}.mid))
  let pk[48] = vpk(v(vdd$k), v(x{$k}.g))
  let pk[49] = vpk(v(x{$k}.g), v(x{$k}.mid))
  let pk[50] = vpk(v(x{$k}.g), v(x{$k}.mid))
  let pk[51] = vpk(v(vdd$k), v(x{$k}.mid))
  let pk[52] = vpk(v(phib$k), 0)
  let pk[53] = vpk(v(phib$k), v(x{$k}.mid))
  let pk[54] = vpk(v(x{$k}.mid), 0)
  let pk[55] = vpk(v(x{$k}.mid), 0)
  let pk[56] = vpk(v(phib$k), 0)
  let pk[57] = vpk(v(phib$k), v(vdd$k))
  let pk[58] = vpk(v(phib$k), v(x{$k}.mid))
  let pk[59] = vpk(v(x{$k}.mid), v(vdd$k))
  let pk[60] = vpk(v(x{$k}.mid), v(vdd$k))
  let pk[61] = vpk(v(phib$k), v(vdd$k))
  let pk[62] = vpk(v(x{$k}.mid), v(vdd$k))
  let i = 0
  while i < 63
    if pk[i] > vsup - 0.05
      let over = (pk[i] - vsup) * 1000
      let rank = i + 1
      echo "* near the supply: $pairs[$&rank] with a$k, $&over mV above it"
    end
    if pk[i] > worst
      let worst = pk[i]
      let worst_index = i
      set worst_case = a$k
    end
    let i = i + 1
  end
  let gate_peak = vecmax(v(x{$k}.g))
  if gate_peak > gate_bulk_max_v
    let gate_bulk_max_v = gate_peak
  end
end
let stress_margin_mv = (vsup - worst) * 1000
let rank = worst_index + 1
echo "stress_margin_mv = $&stress_margin_mv"
echo "* stress set by $pairs[$&rank] with $worst_case"
echo "gate_bulk_max_v = $&gate_bulk_max_v"
.endc
.end
