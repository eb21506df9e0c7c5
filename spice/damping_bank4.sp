* ============================================================================
* damping_bank4.sp              Four-bit damping bank of the biquad
* ============================================================================
* resistor_bank4 on a 3.73 kOhm unit (res_high_po w=1.41 l=14.89), 0.92
* of the loop unit, which sets the biquad's design Q. Q = 1 would leave the
* op-amps' excess phase to peak the response at ss, 125 C with R and C low.
* Gates are 1/0.92 times wider, so Ron/R equals the loop bank's.

.subckt damping_bank4 a vg byp0 byp0n byp1 byp1n byp2 byp2n byp3 byp3n vdd vss

* fixed part, 1.5 units
xf0  a  f1 vss sky130_fd_pr__res_high_po w=1.41 l=14.89
xf1  f1 n3 vss sky130_fd_pr__res_high_po w=1.41 l=14.89
xf2  f1 n3 vss sky130_fd_pr__res_high_po w=1.41 l=14.89

* bit 3, one unit
xb3  n3 n2 vss sky130_fd_pr__res_high_po w=1.41 l=14.89

* bit 2, half a unit
xb2a n2 n1 vss sky130_fd_pr__res_high_po w=1.41 l=14.89
xb2b n2 n1 vss sky130_fd_pr__res_high_po w=1.41 l=14.89

* bit 1, a quarter unit
xb1a n1 n0 vss sky130_fd_pr__res_high_po w=1.41 l=14.89
xb1b n1 n0 vss sky130_fd_pr__res_high_po w=1.41 l=14.89
xb1c n1 n0 vss sky130_fd_pr__res_high_po w=1.41 l=14.89
xb1d n1 n0 vss sky130_fd_pr__res_high_po w=1.41 l=14.89

* bit 0, an eighth of a unit
xb0a n0 vg vss sky130_fd_pr__res_high_po w=1.41 l=14.89
xb0b n0 vg vss sky130_fd_pr__res_high_po w=1.41 l=14.89
xb0c n0 vg vss sky130_fd_pr__res_high_po w=1.41 l=14.89
xb0d n0 vg vss sky130_fd_pr__res_high_po w=1.41 l=14.89
xb0e n0 vg vss sky130_fd_pr__res_high_po w=1.41 l=14.89
xb0f n0 vg vss sky130_fd_pr__res_high_po w=1.41 l=14.89
xb0g n0 vg vss sky130_fd_pr__res_high_po w=1.41 l=14.89
xb0h n0 vg vss sky130_fd_pr__res_high_po w=1.41 l=14.89

* bypass gates, resistor_bank4's at 1/0.92 times their width
xn0  n0 byp0  vg vss sky130_fd_pr__nfet_01v8_lvt w=130 l=0.15 nf=12 ad=18.85  as=21.99  pd=133.5  ps=155.7
xp0  n0 byp0n vg vdd sky130_fd_pr__pfet_01v8_lvt w=22  l=0.35 nf=2  ad=3.19   as=6.38   pd=22.58  ps=45.16
xn1  n1 byp1  n0 vss sky130_fd_pr__nfet_01v8_lvt w=98  l=0.15 nf=10 ad=14.21  as=17.05  pd=100.9  ps=121.1
xp1  n1 byp1n n0 vdd sky130_fd_pr__pfet_01v8_lvt w=114 l=0.35 nf=10 ad=16.53  as=19.84  pd=116.9  ps=140.3
xn2  n2 byp2  n1 vss sky130_fd_pr__nfet_01v8_lvt w=98  l=0.15 nf=10 ad=14.21  as=17.05  pd=100.9  ps=121.1
xp2  n2 byp2n n1 vdd sky130_fd_pr__pfet_01v8_lvt w=114 l=0.35 nf=10 ad=16.53  as=19.84  pd=116.9  ps=140.3
xn3  n3 byp3  n2 vss sky130_fd_pr__nfet_01v8_lvt w=117 l=0.15 nf=12 ad=16.96  as=19.79  pd=120.5  ps=140.6
xp3  n3 byp3n n2 vdd sky130_fd_pr__pfet_01v8_lvt w=137 l=0.35 nf=12 ad=19.86  as=23.18  pd=140.5  ps=163.9

.ends damping_bank4
