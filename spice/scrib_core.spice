* SCRIB core: amplifier, bootstrapped switches, capacitor array and preset switches
.subckt scrib_core in out phi1 phi1b phi2 phi2b preset en vbn vdd vss

* branch switches; the input switch taps IN, the three between floating nodes tap OUT
xs1 in r1 in phi1 phi1b vdd vss scrib_bsw
xs2 r1 a out phi2 phi2b vdd vss scrib_bsw
xs3 a r2 out phi1 phi1b vdd vss scrib_bsw
xs4 r2 b out phi2 phi2b vdd vss scrib_bsw

* capacitor array, bottom plates on the quiet side; sides set by make compensate, then by make
* compensate-extracted on the drawn core (runs/compensation_extracted.csv)
xcr1_1 r1 vss cap_cmim w=6.575u l=6.575u
xcr2_1 r2 vss cap_cmim w=6.295u l=6.295u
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
xc1_23 a out cap_cmim w=7.820u l=7.820u
xc2_1 a vss cap_cmim w=3.955u l=3.955u
xcb_1 b vss cap_cmim w=7.925u l=7.925u
xcb_2 b vss cap_cmim w=7.925u l=7.925u
xcb_3 b vss cap_cmim w=7.925u l=7.925u
xcb_4 b vss cap_cmim w=7.925u l=7.925u
xcb_5 b vss cap_cmim w=7.925u l=7.925u
xcb_6 b vss cap_cmim w=7.925u l=7.925u
xcb_7 b vss cap_cmim w=7.925u l=7.925u
xcb_8 b vss cap_cmim w=7.925u l=7.925u
xcb_9 b vss cap_cmim w=3.475u l=3.475u

* voltage combiner, B to OUT
xamp b out en vbn vdd vss scrib_amp

* preset switches, A and B to IN
* Transmission gates at minimum length: they only hold A and B at IN while the bias and the
* phases start, so 5 kohm against 3 pF is fast enough and a small device keeps the junctions off A and B.
xpre_an a preset in vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpre_ap a preset_b in vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpre_bn b preset in vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpre_bp b preset_b in vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* preset inverter
xpre_in preset_b preset vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xpre_ip preset_b preset vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u

* wire estimates
cw_a a vss 4f
cw_b b vss 3f
cw_r1 r1 vss 2f
cw_r2 r2 vss 2f
cw_out out vss 5f
.ends scrib_core
