* scrib_bias: NMOS diode from the IBIAS pin, with power-down
.subckt scrib_bias ibias en vbn vdd vss

* enable inverter
xenp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 2:1 for equal edges into the clamp
xenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ switches only at EN

* pin switch and diode
xsw ibias en vbn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ a few mV at 10 uA, minimum L opens the branch
xdiode vbn vbn vss vss sg13_lv_nmos w=4u l=1u as=1.4p ad=1.4p ps=8.7u pd=8.7u  $ 2.5 uA/um like the amplifier tail, L 1 for Vt (table: L 1, VGS 0.33)

* power-down
* The pin is held at VDD so that the bench source and its resistor carry no supply current.
xhold ibias en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ only holds the pin against 10 uA
xclamp vbn enb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ discharges the tail gates

* vbn reservoir
* The tail node follows the input, and its gate-drain capacitance kicks vbn at every step. Without this
* capacitor vbn recovers through the diode over several ns and leaves 0.14% at the end of phase 1.
xreservoir vbn vss cap_cmim w=36.5u l=36.5u  $ 2 pF, keeps the kick below the 0.1% residual

* wire estimates
cw_vbn vbn vss 5f
cw_ibias ibias vss 3f
.ends
