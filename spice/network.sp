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
+      byp0 byp0n byp1 byp1n byp2 byp2n vdd vss switch_driver

* first integrator, lossy
xrinp  inp  vg1n
+      byp0 byp0n byp1 byp1n byp2 byp2n vdd vss resistor_bank
xrinn  inn  vg1p
+      byp0 byp0n byp1 byp1n byp2 byp2n vdd vss resistor_bank
xrfbp  outn vg1n
+      byp0 byp0n byp1 byp1n byp2 byp2n vdd vss resistor_bank
xrfbn  outp vg1p
+      byp0 byp0n byp1 byp1n byp2 byp2n vdd vss resistor_bank
xrqp   o1p  vg1n
+      byp0 byp0n byp1 byp1n byp2 byp2n vdd vss damping_bank
xrqn   o1n  vg1p
+      byp0 byp0n byp1 byp1n byp2 byp2n vdd vss damping_bank
xc1p   vg1n o1p sky130_fd_pr__cap_mim_m3_1 w=70.77 l=70.77
xc1n   vg1p o1n sky130_fd_pr__cap_mim_m3_1 w=70.77 l=70.77

* second integrator
xrintp o1p  vg2n
+      byp0 byp0n byp1 byp1n byp2 byp2n vdd vss resistor_bank
xrintn o1n  vg2p
+      byp0 byp0n byp1 byp1n byp2 byp2n vdd vss resistor_bank
xc2p   vg2n outp sky130_fd_pr__cap_mim_m3_1 w=70.77 l=70.77
xc2n   vg2p outn sky130_fd_pr__cap_mim_m3_1 w=70.77 l=70.77

* test bus
xmux   inp inn outp outn test_mode atb0 atb1 atb2 atb3 vdd vss test_mux

* estimated wire loads
* Wiring between blocks only, since every block is drawn and its own wiring
* is in its extraction. Virtual grounds are short. The outputs and o1 cross
* the bank array.
cw1p vg1p vss 20f
cw1n vg1n vss 20f
cw2p vg2p vss 20f
cw2n vg2n vss 20f
cwo1p o1p vss 60f
cwo1n o1n vss 60f
cwop outp vss 80f
cwon outn vss 80f
cwb0  byp0  vss 100f
cwb0n byp0n vss 100f
cwb1  byp1  vss 100f
cwb1n byp1n vss 100f
cwb2  byp2  vss 100f
cwb2n byp2n vss 100f
cwcm  vcm   vss 50f

.ends network
