* ============================================================================
* network3.sp                   Passive network of the third-order filter
* ============================================================================
* A lossy integrator (rin0 = rf0 = R, C0 = C) gives the real pole ahead of
* the Tow-Thomas biquad, whose damping bank sets its Q. The biquad takes the
* real pole's output crossed (o0n into vg1n), so the whole filter keeps the
* polarity of the second-order one. The integrating MIMs are 9.49 pF, which
* centres code 1000 on 1.6 MHz at tt with the loop bank's own unit.
*
* The bias tree gives two currents, so a second instance of it, fed from
* the first one's ib2, biases the biquad's second op-amp and the real-pole
* op-amp. The two VCM dividers sit in parallel.

.subckt network3 inp inn outp outn ibias test_mode code0 code1 code2 code3 atb0 atb1 atb2 atb3
+ vg0p vg0n o0p o0n vg1p vg1n o1p o1n vg2p vg2n ib0 ib1 ib2 vcm vdd vss

* bias and code
xbias  ibias ib1 ibc vcm vdd vss bias_tree
xbiasc ibc   ib2 ib0 vcm vdd vss bias_tree
xdrv   code0 code1 code2 code3
+      byp0 byp0n byp1 byp1n byp2 byp2n byp3 byp3n vdd vss switch_driver4

* real pole
xrin0p inp  vg0n
+      byp0 byp0n byp1 byp1n byp2 byp2n byp3 byp3n vdd vss resistor_bank4
xrin0n inn  vg0p
+      byp0 byp0n byp1 byp1n byp2 byp2n byp3 byp3n vdd vss resistor_bank4
xrf0p  o0p  vg0n
+      byp0 byp0n byp1 byp1n byp2 byp2n byp3 byp3n vdd vss resistor_bank4
xrf0n  o0n  vg0p
+      byp0 byp0n byp1 byp1n byp2 byp2n byp3 byp3n vdd vss resistor_bank4
xc0p   vg0n o0p sky130_fd_pr__cap_mim_m3_1 w=68.89 l=68.89
xc0n   vg0p o0n sky130_fd_pr__cap_mim_m3_1 w=68.89 l=68.89

* biquad, first integrator, lossy
xrinp  o0n  vg1n
+      byp0 byp0n byp1 byp1n byp2 byp2n byp3 byp3n vdd vss resistor_bank4
xrinn  o0p  vg1p
+      byp0 byp0n byp1 byp1n byp2 byp2n byp3 byp3n vdd vss resistor_bank4
xrfbp  outn vg1n
+      byp0 byp0n byp1 byp1n byp2 byp2n byp3 byp3n vdd vss resistor_bank4
xrfbn  outp vg1p
+      byp0 byp0n byp1 byp1n byp2 byp2n byp3 byp3n vdd vss resistor_bank4
xrqp   o1p  vg1n
+      byp0 byp0n byp1 byp1n byp2 byp2n byp3 byp3n vdd vss damping_bank4
xrqn   o1n  vg1p
+      byp0 byp0n byp1 byp1n byp2 byp2n byp3 byp3n vdd vss damping_bank4
xc1p   vg1n o1p sky130_fd_pr__cap_mim_m3_1 w=68.89 l=68.89
xc1n   vg1p o1n sky130_fd_pr__cap_mim_m3_1 w=68.89 l=68.89

* biquad, second integrator
xrintp o1p  vg2n
+      byp0 byp0n byp1 byp1n byp2 byp2n byp3 byp3n vdd vss resistor_bank4
xrintn o1n  vg2p
+      byp0 byp0n byp1 byp1n byp2 byp2n byp3 byp3n vdd vss resistor_bank4
xc2p   vg2n outp sky130_fd_pr__cap_mim_m3_1 w=68.89 l=68.89
xc2n   vg2p outn sky130_fd_pr__cap_mim_m3_1 w=68.89 l=68.89

* test bus
xmux   inp inn outp outn test_mode atb0 atb1 atb2 atb3 vdd vss test_mux

* estimated wire loads
* Between blocks only, as in the second-order network, with o0 crossing
* to the biquad and the code lines running past twelve banks.
cw0p vg0p vss 20f
cw0n vg0n vss 20f
cw1p vg1p vss 20f
cw1n vg1n vss 20f
cw2p vg2p vss 20f
cw2n vg2n vss 20f
cwo0p o0p vss 60f
cwo0n o0n vss 60f
cwo1p o1p vss 60f
cwo1n o1n vss 60f
cwop outp vss 80f
cwon outn vss 80f
cwb0  byp0  vss 150f
cwb0n byp0n vss 150f
cwb1  byp1  vss 150f
cwb1n byp1n vss 150f
cwb2  byp2  vss 150f
cwb2n byp2n vss 150f
cwb3  byp3  vss 150f
cwb3n byp3n vss 150f
cwcm  vcm   vss 50f
cwib  ibc   vss 20f

.ends network3
