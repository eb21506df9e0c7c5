* ============================================================================
* resistor_bank4.sp             Four-bit loop resistor bank
* ============================================================================
* The loop bank's unit (res_high_po w=1.41 l=16.29, 4.05 kOhm at tt) with a
* fourth binary part of 1/8 unit at the virtual ground, so R(code) =
* R * (0.6 + 0.05 * code) with R = 2.5 units at code 1000. A part is in
* circuit when its code bit is 1; its gate is closed (bypK high) when the bit
* is 0.
*
* At code 0111 the closed bit-3 gate sits 7/8 unit above the virtual ground
* and carries the most swing, so it takes the loop bank's bit-2 gate. The
* bit-2 and bit-1 gates take its balanced bit-1 gate, and the bit-0 gate,
* which never leaves the virtual ground, its small-PMOS bit-0 gate.

.subckt resistor_bank4 a vg byp0 byp0n byp1 byp1n byp2 byp2n byp3 byp3n vdd vss

* fixed part, 1.5 units
xf0  a  f1 vss sky130_fd_pr__res_high_po w=1.41 l=16.29
xf1  f1 n3 vss sky130_fd_pr__res_high_po w=1.41 l=16.29
xf2  f1 n3 vss sky130_fd_pr__res_high_po w=1.41 l=16.29

* bit 3, one unit
xb3  n3 n2 vss sky130_fd_pr__res_high_po w=1.41 l=16.29

* bit 2, half a unit
xb2a n2 n1 vss sky130_fd_pr__res_high_po w=1.41 l=16.29
xb2b n2 n1 vss sky130_fd_pr__res_high_po w=1.41 l=16.29

* bit 1, a quarter unit
xb1a n1 n0 vss sky130_fd_pr__res_high_po w=1.41 l=16.29
xb1b n1 n0 vss sky130_fd_pr__res_high_po w=1.41 l=16.29
xb1c n1 n0 vss sky130_fd_pr__res_high_po w=1.41 l=16.29
xb1d n1 n0 vss sky130_fd_pr__res_high_po w=1.41 l=16.29

* bit 0, an eighth of a unit
xb0a n0 vg vss sky130_fd_pr__res_high_po w=1.41 l=16.29
xb0b n0 vg vss sky130_fd_pr__res_high_po w=1.41 l=16.29
xb0c n0 vg vss sky130_fd_pr__res_high_po w=1.41 l=16.29
xb0d n0 vg vss sky130_fd_pr__res_high_po w=1.41 l=16.29
xb0e n0 vg vss sky130_fd_pr__res_high_po w=1.41 l=16.29
xb0f n0 vg vss sky130_fd_pr__res_high_po w=1.41 l=16.29
xb0g n0 vg vss sky130_fd_pr__res_high_po w=1.41 l=16.29
xb0h n0 vg vss sky130_fd_pr__res_high_po w=1.41 l=16.29

* bypass gates, every Ron under 1% of R at ss_cold with the channel at VDD/2
xn0  n0 byp0  vg vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=12 ad=17.4   as=20.3   pd=123.5  ps=144.1   ; 91 Ohm, at the virtual ground
xp0  n0 byp0n vg vdd sky130_fd_pr__pfet_01v8_lvt w=20  l=0.35 nf=2  ad=2.9    as=5.8    pd=20.58  ps=41.16
xn1  n1 byp1  n0 vss sky130_fd_pr__nfet_01v8_lvt w=90  l=0.15 nf=10 ad=13.05  as=15.66  pd=92.9   ps=111.5   ; 104 Ohm, 1/8 unit of swing at most
xp1  n1 byp1n n0 vdd sky130_fd_pr__pfet_01v8_lvt w=105 l=0.35 nf=10 ad=15.22  as=18.27  pd=107.9  ps=129.5
xn2  n2 byp2  n1 vss sky130_fd_pr__nfet_01v8_lvt w=90  l=0.15 nf=10 ad=13.05  as=15.66  pd=92.9   ps=111.5   ; 104 Ohm, 3/8 unit of swing at most
xp2  n2 byp2n n1 vdd sky130_fd_pr__pfet_01v8_lvt w=105 l=0.35 nf=10 ad=15.22  as=18.27  pd=107.9  ps=129.5
xn3  n3 byp3  n2 vss sky130_fd_pr__nfet_01v8_lvt w=108 l=0.15 nf=12 ad=15.66  as=18.27  pd=111.5  ps=130.1   ; 86 Ohm, 7/8 unit of swing at code 0111
xp3  n3 byp3n n2 vdd sky130_fd_pr__pfet_01v8_lvt w=126 l=0.35 nf=12 ad=18.27  as=21.31  pd=129.5  ps=151.1

.ends resistor_bank4
