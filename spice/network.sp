* ============================================================================
* network.sp                    Passive network of the Tow-Thomas loop
* ============================================================================
* Everything of the filter but its two op-amps: banks, integrating MIMs,
* bias, switch driver and test bus. The outer loop closes through rfb from
* the opposite output (outn into the first op-amp's inn), which gives the
* inversion that a Tow-Thomas loop of two inverting integrators needs. The
* integrating MIMs face the virtual ground with their top plate (c0).

.subckt network inp inn outp outn ibias test_mode code0 code1 code2 atb0 atb1 atb2 atb3
+ vg1p vg1n o1p o1n vg2p vg2n ib1 ib2 vcm vdd vss

* bias and code
xbias ibias ib1 ib2 vcm vdd vss bias_tree
xdrv  code0 code1 code2
+      sel0 sel0n sel1 sel1n sel2 sel2n sel3 sel3n sel4 sel4n sel5 sel5n sel6 sel6n sel7 sel7n vdd vss switch_driver

* first integrator, lossy
xrinp  inp  vg1n
+      sel0 sel0n sel1 sel1n sel2 sel2n sel3 sel3n sel4 sel4n sel5 sel5n sel6 sel6n sel7 sel7n vdd vss resistor_bank
xrinn  inn  vg1p
+      sel0 sel0n sel1 sel1n sel2 sel2n sel3 sel3n sel4 sel4n sel5 sel5n sel6 sel6n sel7 sel7n vdd vss resistor_bank
xrfbp  outn vg1n
+      sel0 sel0n sel1 sel1n sel2 sel2n sel3 sel3n sel4 sel4n sel5 sel5n sel6 sel6n sel7 sel7n vdd vss resistor_bank
xrfbn  outp vg1p
+      sel0 sel0n sel1 sel1n sel2 sel2n sel3 sel3n sel4 sel4n sel5 sel5n sel6 sel6n sel7 sel7n vdd vss resistor_bank
xrqp   o1p  vg1n
+      sel0 sel0n sel1 sel1n sel2 sel2n sel3 sel3n sel4 sel4n sel5 sel5n sel6 sel6n sel7 sel7n vdd vss damping_bank
xrqn   o1n  vg1p
+      sel0 sel0n sel1 sel1n sel2 sel2n sel3 sel3n sel4 sel4n sel5 sel5n sel6 sel6n sel7 sel7n vdd vss damping_bank
xc1p   vg1n o1p sky130_fd_pr__cap_mim_m3_1 w=70.77 l=70.77
xc1n   vg1p o1n sky130_fd_pr__cap_mim_m3_1 w=70.77 l=70.77

* second integrator
xrintp o1p  vg2n
+      sel0 sel0n sel1 sel1n sel2 sel2n sel3 sel3n sel4 sel4n sel5 sel5n sel6 sel6n sel7 sel7n vdd vss resistor_bank
xrintn o1n  vg2p
+      sel0 sel0n sel1 sel1n sel2 sel2n sel3 sel3n sel4 sel4n sel5 sel5n sel6 sel6n sel7 sel7n vdd vss resistor_bank
xc2p   vg2n outp sky130_fd_pr__cap_mim_m3_1 w=70.77 l=70.77
xc2n   vg2p outn sky130_fd_pr__cap_mim_m3_1 w=70.77 l=70.77

* test bus
xmux   inp inn outp outn test_mode atb0 atb1 atb2 atb3 vdd vss test_mux

* estimated wire loads
* Wiring between blocks, outside the drawn op-amp, whose own wiring the
* extraction holds. Virtual grounds are short. The outputs and o1 cross the
* bank array.
cw1p vg1p vss 20f
cw1n vg1n vss 20f
cw2p vg2p vss 20f
cw2n vg2n vss 20f
cwo1p o1p vss 60f
cwo1n o1n vss 60f
cwop outp vss 80f
cwon outn vss 80f
cws0 sel0 vss 100f
cws0n sel0n vss 100f
cws1 sel1 vss 100f
cws1n sel1n vss 100f
cws2 sel2 vss 100f
cws2n sel2n vss 100f
cws3 sel3 vss 100f
cws3n sel3n vss 100f
cws4 sel4 vss 100f
cws4n sel4n vss 100f
cws5 sel5 vss 100f
cws5n sel5n vss 100f
cws6 sel6 vss 100f
cws6n sel6n vss 100f
cws7 sel7 vss 100f
cws7n sel7n vss 100f
cwcm vcm vss 50f

.ends network
