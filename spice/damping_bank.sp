* ============================================================================
* damping_bank.sp               Damping bank, Q * R = 7.18 kOhm at code 100
* ============================================================================
* The binary bank of resistor_bank on a 2.87 kOhm unit (res_high_po w=1.41
* l=11.17). A shorter unit of the same width keeps the head share close to
* the loop unit's, so R2/R holds 0.7071 over temperature. Gates are 1.414x
* wider, so Ron/R equals the loop bank's.

.subckt damping_bank a vg byp0 byp0n byp1 byp1n byp2 byp2n vdd vss

* fixed part, 1.5 units
xf0  a  f1 vss sky130_fd_pr__res_high_po w=1.41 l=11.17
xf1  f1 n2 vss sky130_fd_pr__res_high_po w=1.41 l=11.17
xf2  f1 n2 vss sky130_fd_pr__res_high_po w=1.41 l=11.17

* bit 2, one unit
xb2  n2 n1 vss sky130_fd_pr__res_high_po w=1.41 l=11.17

* bit 1, half a unit
xb1a n1 n0 vss sky130_fd_pr__res_high_po w=1.41 l=11.17
xb1b n1 n0 vss sky130_fd_pr__res_high_po w=1.41 l=11.17

* bit 0, a quarter unit
xb0a n0 vg vss sky130_fd_pr__res_high_po w=1.41 l=11.17
xb0b n0 vg vss sky130_fd_pr__res_high_po w=1.41 l=11.17
xb0c n0 vg vss sky130_fd_pr__res_high_po w=1.41 l=11.17
xb0d n0 vg vss sky130_fd_pr__res_high_po w=1.41 l=11.17

* bypass gates, the loop bank's fingers at 1.414 times their width
xn0  n0 byp0  vg vss sky130_fd_pr__nfet_01v8_lvt w=170 l=0.15 nf=12 ad=24.65  as=28.76  pd=173.5  ps=202.4
xp0  n0 byp0n vg vdd sky130_fd_pr__pfet_01v8_lvt w=28  l=0.35 nf=2  ad=4.06   as=8.12   pd=28.58  ps=57.16
xn1  n1 byp1  n0 vss sky130_fd_pr__nfet_01v8_lvt w=127 l=0.15 nf=10 ad=18.41  as=22.1   pd=129.9  ps=155.9
xp1  n1 byp1n n0 vdd sky130_fd_pr__pfet_01v8_lvt w=148 l=0.35 nf=10 ad=21.46  as=25.75  pd=150.9  ps=181.1
xn2  n2 byp2  n1 vss sky130_fd_pr__nfet_01v8_lvt w=153 l=0.15 nf=12 ad=22.18  as=25.88  pd=156.5  ps=182.6
xp2  n2 byp2n n1 vdd sky130_fd_pr__pfet_01v8_lvt w=178 l=0.35 nf=12 ad=25.81  as=30.11  pd=181.5  ps=211.7

.ends damping_bank
