* SCRIB core: amplifier, bootstrapped switches, capacitor array and preset switches
.subckt scrib_core in out phi1 phi1b phi2 phi2b preset en vbn vdd vss

* branch switches; the input switch taps IN, the three between floating nodes tap OUT
xs1 in r1 in phi1 phi1b vdd vss scrib_bsw
xs2 r1 a out phi2 phi2b vdd vss scrib_bsw
xs3 a r2 out phi1 phi1b vdd vss scrib_bsw
xs4 r2 b out phi2 phi2b vdd vss scrib_bsw

* capacitor array, bottom plates on the quiet side; sides set by make compensate, then by make
* compensate-extracted on the drawn core (runs/compensation_extracted.csv)
xcr1_1 r1 vss cap_cmim w=5.880u l=5.880u
xcr2_1 r2 vss cap_cmim w=6.175u l=6.175u
xc1_1 a out cap_cmim w=7.925u l=7.925u
xc1_2 a out cap_cmim w=7.925u l=7.925u
xc1_3 a out cap_cmim w=7.925u l=7.925u
xc1_4 a out cap_cmim w=7.925u l=7.925u
xc1_5 a out cap_cmim w=7.925u l=7.925u
xc1_6 a out cap_cmim w=7.925u l=7.925u
xc1_7 a out cap_cmim w=7.925u l=7.925u
xc1_8 a out cap_cmim w=7.925u l=7.925u
xc1_9 a out cap_cmim w=7.925u l=7.925u
xc1_10 a out cap_cmim w=7.925u l=7.925u
xc1_11 a out cap_cmim w=7.925u l=7.925u
xc1_12 a out cap_cmim w=7.925u l=7.925u
xc1_13 a out cap_cmim w=7.925u l=7.925u
xc1_14 a out cap_cmim w=7.925u l=7.925u
xc1_15 a out cap_cmim w=7.925u l=7.925u
xc1_16 a out cap_cmim w=7.925u l=7.925u
xc1_17 a out cap_cmim w=7.925u l=7.925u
xc1_18 a out cap_cmim w=7.925u l=7.925u
xc1_19 a out cap_cmim w=7.925u l=7.925u
xc1_20 a out cap_cmim w=7.925u l=7.925u
xc1_21 a out cap_cmim w=7.925u l=7.925u
xc1_22 a out cap_cmim w=7.925u l=7.925u
xc1_23 a out cap_cmim w=7.890u l=7.890u
xc2_1 a vss cap_cmim w=4.320u l=4.320u
xcb_1 b vss cap_cmim w=7.925u l=7.925u
xcb_2 b vss cap_cmim w=7.925u l=7.925u
xcb_3 b vss cap_cmim w=7.925u l=7.925u
xcb_4 b vss cap_cmim w=7.925u l=7.925u
xcb_5 b vss cap_cmim w=7.925u l=7.925u
xcb_6 b vss cap_cmim w=7.925u l=7.925u
xcb_7 b vss cap_cmim w=7.925u l=7.925u
xcb_8 b vss cap_cmim w=8.090u l=8.090u

* voltage combiner, B to OUT
xamp b out en vbn vdd vss scrib_amp

* preset switches, A and B to IN
* Each node reaches IN through two transmission gates in series, and the tee between them is held
* at VSS while the filter runs. One gate of this strength would couple IN to the node through its
* own source and drain strips (6 fF in Magic's extraction of a 4/16 um gate), which bypasses the
* filter. The pair reads 4.1 kohm at ss, -40 C, 1.14 V with the nodes at 0.6 V (preset block bench,
* schematic), a time constant of about 10 ns with C1 and C2. The PMOS carries most of the current
* at that corner, so the IN side, whose junctions no node sees, is PMOS-heavy, while the node side
* has equal widths so that the two injections at release partly offset on A and B.
xpre_an a preset a_tee vss sg13_lv_nmos w=18u l=0.13u ng=4 as=4.59p ad=3.06p ps=29.04u pd=19.36u
xpre_ap a preset_b a_tee vdd sg13_lv_pmos w=18u l=0.13u ng=4 as=4.59p ad=3.06p ps=29.04u pd=19.36u
xpre_ain a_tee preset in vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.06p ad=2.04p ps=20.04u pd=13.36u
xpre_aip a_tee preset_b in vdd sg13_lv_pmos w=48u l=0.13u ng=8 as=10.2p ad=8.16p ps=63.4u pd=50.72u
xpre_ah a_tee hold vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpre_bn b preset b_tee vss sg13_lv_nmos w=18u l=0.13u ng=4 as=4.59p ad=3.06p ps=29.04u pd=19.36u
xpre_bp b preset_b b_tee vdd sg13_lv_pmos w=18u l=0.13u ng=4 as=4.59p ad=3.06p ps=29.04u pd=19.36u
xpre_bin b_tee preset in vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.06p ad=2.04p ps=20.04u pd=13.36u
xpre_bip b_tee preset_b in vdd sg13_lv_pmos w=48u l=0.13u ng=8 as=10.2p ad=8.16p ps=63.4u pd=50.72u
xpre_bh b_tee hold vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* preset inverters
* preset_b drives 132 um of PMOS gate. hold rises through a long PMOS, so that the tees are
* grounded only after the node-side gates are off, which would otherwise pull A and B down at release.
xpre_in preset_b preset vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpre_ip preset_b preset vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpre_hn hold preset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpre_hp hold preset vdd vdd sg13_lv_pmos w=0.22u l=2u ng=1 as=0.075p ad=0.075p ps=1.12u pd=1.12u

* wire estimates
cw_a a vss 4f
cw_b b vss 3f
cw_r1 r1 vss 2f
cw_r2 r2 vss 2f
cw_out out vss 5f
.ends scrib_core
