* ============================================================================
* resistor_bank.sp              Loop resistor bank, 10.15 kOhm at code 100
* ============================================================================
* Unit: res_high_po w=1.41 l=16.29, 4.05 kOhm at tt, which centres code 100
* on 1.604 MHz at tt with the op-amps and gates. A fixed part of 1.5 units
* is followed by binary parts of 1, 1/2 and 1/4 unit, LSB part at the virtual
* ground, so R(code) = R * (0.6 + 0.1 * code). A part is in circuit when its
* code bit is 1; its gate is closed (bypK high) when the bit is 0.
*
* At code 011 the closed bit-2 gate sits 3/4 unit above the virtual ground
* and carries a third of the bank's swing. The other gates carry a third of
* that at most.

.subckt resistor_bank a vg byp0 byp0n byp1 byp1n byp2 byp2n vdd vss

* fixed part, 1.5 units
xf0  a  f1 vss sky130_fd_pr__res_high_po w=1.41 l=16.29
xf1  f1 n2 vss sky130_fd_pr__res_high_po w=1.41 l=16.29
xf2  f1 n2 vss sky130_fd_pr__res_high_po w=1.41 l=16.29

* bit 2, one unit
xb2  n2 n1 vss sky130_fd_pr__res_high_po w=1.41 l=16.29

* bit 1, half a unit
xb1a n1 n0 vss sky130_fd_pr__res_high_po w=1.41 l=16.29
xb1b n1 n0 vss sky130_fd_pr__res_high_po w=1.41 l=16.29

* bit 0, a quarter unit
xb0a n0 vg vss sky130_fd_pr__res_high_po w=1.41 l=16.29
xb0b n0 vg vss sky130_fd_pr__res_high_po w=1.41 l=16.29
xb0c n0 vg vss sky130_fd_pr__res_high_po w=1.41 l=16.29
xb0d n0 vg vss sky130_fd_pr__res_high_po w=1.41 l=16.29

* bypass gates
* At ss, 1.62 V, -40 C the lvt NMOS carries most of the current at VDD/2
* and its Ron rises with the node voltage while the PMOS's falls. Gates that
* carry swing (bit 1 at code 001, bit 2 at 010 and 011) are balanced for a
* flat Ron there, so the PMOS is wider than the NMOS. The bit-0 gate stays
* at the virtual ground and keeps only a small PMOS, which leaves the
* summing-node budget at code 000 to the bit-2 gate. Every Ron is under 1%
* of R at ss_cold with the channel at VDD/2.
xn0  n0 byp0  vg vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=12 ad=17.4   as=20.3   pd=123.5  ps=144.1   ; 91 Ohm
xp0  n0 byp0n vg vdd sky130_fd_pr__pfet_01v8_lvt w=20  l=0.35 nf=2  ad=2.9    as=5.8    pd=20.58  ps=41.16
xn1  n1 byp1  n0 vss sky130_fd_pr__nfet_01v8_lvt w=90  l=0.15 nf=10 ad=13.05  as=15.66  pd=92.9   ps=111.5   ; 104 Ohm
xp1  n1 byp1n n0 vdd sky130_fd_pr__pfet_01v8_lvt w=105 l=0.35 nf=10 ad=15.22  as=18.27  pd=107.9  ps=129.5
xn2  n2 byp2  n1 vss sky130_fd_pr__nfet_01v8_lvt w=108 l=0.15 nf=12 ad=15.66  as=18.27  pd=111.5  ps=130.1   ; 86 Ohm, two more fingers
xp2  n2 byp2n n1 vdd sky130_fd_pr__pfet_01v8_lvt w=126 l=0.35 nf=12 ad=18.27  as=21.31  pd=129.5  ps=151.1

.ends resistor_bank
