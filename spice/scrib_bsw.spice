* Clock-bootstrapped switch with a separate tap for the bootstrap charge
.subckt scrib_bsw a b tap phi phib vdd vss

* main switch
xmsw a g b vss sg13_lv_nmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
* 1.48 kohm at a 0.8 V at ss, 1.14 V, -40 C with bcs passives (make crossings) against 1.5,
* wider only adds tap charge

* bootstrap capacitor
xcboot ct cb cap_cmim w=7.5u l=7.5u
* 85 fF against about 15 fF of gate and top-plate load, so the gate gets 85% of VDD above a

* charge and bottom-plate devices
xmchg ct g vdd ct sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
* 1.2 um to hold the top plate at VDD when phi dumps the charge of x and xk into the released
* bottom plate, which otherwise lifts both plates and puts VDD + 60 mV between ct and the gate
xmbot cb phib vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* takes the bottom plate to VSS ahead of the midpoint, wider only adds tap charge

* bottom plate to tap
xmin tap g cb vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
* lifts the bottom plate with the gate charge, sets the gate rise at ss cold

* top plate to gate
xmtop g x ct ct sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
* wide for the 0.3 ns gate rise at ss cold
xmxg x g cb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* keeps x on the bottom plate while the gate is high, leakage only
xmxk xk phi cb vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* pulls x down at the phase edge and must beat xmxp; narrow, because its channel charge at
* turn-off pushes x and xk below VSS, and its junction on the bottom plate takes from the gate rise
xmxc x vdd xk vss sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* wider than xmxk to keep the series pull-down fast
xmxp x g vdd vdd sg13_lv_pmos w=0.22u l=0.13u ng=1 as=0.075p ad=0.075p ps=1.12u pd=1.12u
* minimum width so the pull-down wins at turn-on

* x is pulled down through xmxc, whose gate sits at VDD, so that the phase edge on
* xmxk does not kick x above VDD. x is released by the falling gate, not by phi,
* so that xmtop stays on until the bottom plate has reached VSS.

* gate discharge
xmdu g vdd mid mid sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
* upper device, wide to cut short the fight with xmtop at turn-off
xiso mid vdd vss isolbox w=4.5u l=4.7u
* inner p-well 2.4 x 2.6 um holds the 1.2 x 0.81 um active of xmdu and its tap,
* kept 0.59 um inside the ring for the 1.24 um nBuLay enclosure of isolated active
xmdl mid phib vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
* lower device, sized with xmdu, the midpoint still falls after the bottom plate
xmmid mid phib vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* small, wider lets the early gate rise kick x above VDD

* The upper discharge device sits in its own p-well tied to the midpoint. With its
* body on the substrate its drain junction would hold the boosted gate, VDD + a.
* Note that xmmid also lifts the gate to about 0.3 V through xmdu between phib
* falling and phi rising. We keep that, because it holds the drain-source voltage
* of xmtop near VDD while the top plate jumps at turn-on.

* wire estimates
cw_g g vss 2f
cw_ct ct vss 1f
cw_cb cb vss 1f
cw_x x vss 1f
cw_mid mid vss 0.5f
.ends scrib_bsw
