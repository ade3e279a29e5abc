* SCRIB two-phase non-overlapping clock generator
.subckt scrib_clkgen clk clk_en phi1 phi1b phi2 phi2b vdd vss

* input buffer, gated by the enable
* The first gate is a NAND2 with clk_en, so a running CLK moves no internal node while the
* filter is powered down. ckn and ckl are NORs with enb, so that both phase gates are held
* closed by their clocks in power-down, as ckb alone would leave phase 2 armed. The latches'
* CLK-side devices still switch there, and their NAND2s hold en1 and en2 low.
* size 2 first stage, about 6 fF on the 50 ohm pin with the latch gates and ckn
xmib0n1 ckb clk nib0 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmib0n2 nib0 clk_en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmib0p1 ckb clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmib0p2 ckb clk_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* size 2, drives about 10 fF (table: inv 2 at 20 fF, 54 ps)
xmib1n ck ckb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmib1p ck ckb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* NOR2 of ck and enb, phase 2 clock one stage after ck so the latches close first
xmib2n1 ckl ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmib2n2 ckl enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xmib2p1 ckl ck nib2 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmib2p2 nib2 enb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* NOR2 of clk and enb, the low-side clock of the phase 1 latch, minimum size into one 0.3 um gate
xmckn1 ckn clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xmckn2 ckn enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xmckp1 ckn clk nckn vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
xmckp2 nckn enb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
* enable inverter with a slow pull-down
* enb must fall after ck has risen when clk_en rises with CLK high, otherwise the NOR gives ckl a
* pulse that can open phase 2, and it must rise at once when clk_en falls for the same reason.
xmenn enb clk_en vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xmenp enb clk_en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* enable latches
* We pass clk_en to each phase gate through a latch that is open only while that gate is blocked
* by its clock, because an enable rising just before a clock edge otherwise gives a runt phase that
* is shorter than the loop through the other phase's gate, and the other phase then starts on top
* of it. The latches
* are clocked by clk and its gated complements ckb and ckn, one stage ahead of the gate clocks ck
* and ckl. The NAND2 in each clears it at once when clk_en falls, so power-down never waits for a
* clock edge.
* phase 1 enable, open while CLK is low
* minimum widths, each latch drives one 4 fF NAND3 input and timing is not critical
xmt1n x1 ckn clk_en vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xmt1p x1 clk clk_en vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xml1n1 y1 x1 yl1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xml1n2 yl1 clk_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xml1p1 y1 x1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xml1p2 y1 clk_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xme1n en1 y1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xme1p en1 y1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
xmh1n x1 clk en1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xmh1p x1 ckb en1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
* phase 2 enable, open while CLK is high
xmt2n x2 clk clk_en vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xmt2p x2 ckb clk_en vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xml2n1 y2 x2 yl2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xml2n2 yl2 clk_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xml2p1 y2 x2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xml2p2 y2 clk_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xme2n en2 y2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xme2p en2 y2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
xmh2n x2 ckb en2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xmh2p x2 clk en2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u

* phase 1 gate, NAND3 of ck, phi2b and en1
* 2.5 um NMOS so the three-high stack falls like a size 2 inverter into about 8 fF of
* pre-driver gates
* 1.5 um PMOS, the rising n1 only ends phase 1, and phase 2 waits for phi1b anyway
xmna1 n1 ck na1 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmna2 na1 phi2b na2 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmna3 na2 en1 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmpa1 n1 ck vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmpa2 n1 phi2b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmpa3 n1 en1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* phase 2 gate, NAND3 of ckl, phi1b and en2
xmnb1 n2 ckl nb1 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmnb2 nb1 phi1b nb2 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmnb3 nb2 en2 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmpb1 n2 ckl vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmpb2 n2 phi1b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmpb3 n2 en2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* phase 1 drivers
* Each phib low pulse must enclose its phase's high pulse at both edges, because the bootstrap
* needs its bottom plate released before phi lifts its gate and held until phi has let go.
* phi1 follows n1 three stages late, and phi1b is the AND of n1 and that two-stage copy, so
* phi1b falls with n1 and rises with the copy, one stage ahead and one stage behind phi1.
* size 2, into the phi1 pre-driver
xma1n a1 n1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xma1p a1 n1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* size 1.2 pre-driver into the 10 fF of the phi1 driver and a NAND input
* A faster pre-driver kicks phi above VDD through the driver's gate-drain capacitance before
* the driver turns over, by 65 mV at ss with size 2.
xmb1n b1 a1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
xmb1p b1 a1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
* 3.5/7 um, size 7, for edges under 100 ps at ss into 35 fF (table: inv 8 at 50 fF, 35 ps slew)
xmd1an phi1 b1 vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2 as=1.19p ad=0.6p ps=8.36u pd=4.18u
xmd1ap phi1 b1 vdd vdd sg13_lv_pmos w=7u l=0.13u ng=2 as=2.38p ad=1.19p ps=15.36u pd=7.68u
* NAND2 pre-driver of phi1b, size 1.8 into the 10 fF of its driver, small for the same reason
xmm1n1 m1 n1 mm1 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
xmm1n2 mm1 b1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
xmm1p1 m1 n1 vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=1 as=0.61p ad=0.61p ps=4.28u pd=4.28u
xmm1p2 m1 b1 vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=1 as=0.61p ad=0.61p ps=4.28u pd=4.28u
xmd1bn phi1b m1 vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2 as=1.19p ad=0.6p ps=8.36u pd=4.18u
xmd1bp phi1b m1 vdd vdd sg13_lv_pmos w=7u l=0.13u ng=2 as=2.38p ad=1.19p ps=15.36u pd=7.68u

* phase 2 drivers
xma2n a2 n2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xma2p a2 n2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb2n b2 a2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.20p ad=0.20p ps=1.88u pd=1.88u
xmb2p b2 a2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
xmd2an phi2 b2 vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2 as=1.19p ad=0.6p ps=8.36u pd=4.18u
xmd2ap phi2 b2 vdd vdd sg13_lv_pmos w=7u l=0.13u ng=2 as=2.38p ad=1.19p ps=15.36u pd=7.68u
xmm2n1 m2 n2 mm2 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
xmm2n2 mm2 b2 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
xmm2p1 m2 n2 vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=1 as=0.61p ad=0.61p ps=4.28u pd=4.28u
xmm2p2 m2 b2 vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=1 as=0.61p ad=0.61p ps=4.28u pd=4.28u
xmd2bn phi2b m2 vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2 as=1.19p ad=0.6p ps=8.36u pd=4.18u
xmd2bp phi2b m2 vdd vdd sg13_lv_pmos w=7u l=0.13u ng=2 as=2.38p ad=1.19p ps=15.36u pd=7.68u

* wire estimates
cw_ck ck vss 2f
cw_ckb ckb vss 2f
cw_ckl ckl vss 2f
cw_ckn ckn vss 1f
cw_enb enb vss 1f
cw_n1 n1 vss 2f
cw_n2 n2 vss 2f
cw_b1 b1 vss 2f
cw_b2 b2 vss 2f
cw_m1 m1 vss 2f
cw_m2 m2 vss 2f
.ends
