* scrib_amp: source-degenerated voltage combiner, node B to OUT
.subckt scrib_amp in out en vbn vdd vss

* enable inverter
xenp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 2:1 for equal edges, drives two gates
xenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ switches only at EN

* tail
xtail tail vbn vss vss sg13_lv_nmos w=88u l=1u ng=22 as=16p ad=15p ps=98u pd=90u  $ 22 fingers of the bias diode for 220 uA, wide for a low VDSAT (table: L 1, VGS 0.33, 2.4 uA/um)

* input halves
* The OUT leg is the narrow one, and through the shared tail this weights B above OUT, so that
* G = 1 at a loop gain of about 16. The wide OUT device cancels the offset of the extra leg drop.
xdegin sin en tail vss sg13_lv_nmos w=32u l=0.13u ng=16 as=11p ad=11p ps=70u pd=70u  $ short triode leg, gm*R about 0.06, opens the half in power-down
xdegfb sfb en tail vss sg13_lv_nmos w=5.5u l=0.13u ng=2 as=1.9p ad=0.94p ps=12u pd=6.2u  $ sets G, about 350 ohm
xin mirror in sin vss sg13_lv_nmos w=64u l=0.5u ng=16 as=12p ad=11p ps=78u pd=72u  $ gm/ID 18 at 110 uA, L 0.5 has the Vt of L 1 at less capacitance (table: L 0.5, VDS 0.3, VGS 0.30, 1.7 uA/um, gm/ID 18.5)
xfb out out sfb vss sg13_lv_nmos w=104u l=0.5u ng=26 as=19p ad=18p ps=126u pd=117u  $ lower VGS cancels the 38 mV leg drop

* mirror load
xpd mirror mirror vdd vdd sg13_lv_pmos w=32u l=0.4u ng=16 as=6.4p ad=5.4p ps=52u pd=46u  $ |VGS| about 0.55 V at 115 uA, small for the mirror pole
xpo out mirror vdd vdd sg13_lv_pmos w=32u l=0.4u ng=16 as=6.4p ad=5.4p ps=52u pd=46u  $ matches the diode

* power-down clamps
xpup mirror en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ holds the mirror off
xpdn out enb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ pulls OUT to VSS within a few ns

* wire estimates
cw_out out vss 3f
cw_mirror mirror vss 2f
cw_tail tail vss 2f
cw_in in vss 2f
.ends
