* ============================================================================
* resistor_bank.sp              Loop resistor bank, 10.3 kOhm at code 100
* ============================================================================
* Unit: res_high_po w=1.41 l=16.6, 4.1 kOhm at tt. The unit is 2.5% above
* 4 kOhm to offset the tap and switch capacitance, so code 100 sits near
* 1.600 MHz at tt and code 111 stays inside the trim reach at every
* crossing.
*
* The string runs from a through a fixed part of 1.5 units and seven steps
* of a quarter unit (taps t0 to t7). Only the switch at the tap of the code
* is closed, so R(code) = R * (0.6 + 0.1 * code) with one Ron at every code.
* Every switch has vg on one side, so a closed switch carries only I * Ron
* and its Ron does not follow the signal.

.subckt resistor_bank a vg sel0 sel0n sel1 sel1n sel2 sel2n sel3 sel3n
+ sel4 sel4n sel5 sel5n sel6 sel6n sel7 sel7n vdd vss

* fixed part, 6.15 kOhm
xf0  a  f1 vss sky130_fd_pr__res_high_po w=1.41 l=16.6
xf1  f1 t0 vss sky130_fd_pr__res_high_po w=1.41 l=16.6
xf2  f1 t0 vss sky130_fd_pr__res_high_po w=1.41 l=16.6

* steps, 1.03 kOhm each
xs1a t0 t1 vss sky130_fd_pr__res_high_po w=1.41 l=16.6
xs1b t0 t1 vss sky130_fd_pr__res_high_po w=1.41 l=16.6
xs1c t0 t1 vss sky130_fd_pr__res_high_po w=1.41 l=16.6
xs1d t0 t1 vss sky130_fd_pr__res_high_po w=1.41 l=16.6
xs2a t1 t2 vss sky130_fd_pr__res_high_po w=1.41 l=16.6
xs2b t1 t2 vss sky130_fd_pr__res_high_po w=1.41 l=16.6
xs2c t1 t2 vss sky130_fd_pr__res_high_po w=1.41 l=16.6
xs2d t1 t2 vss sky130_fd_pr__res_high_po w=1.41 l=16.6
xs3a t2 t3 vss sky130_fd_pr__res_high_po w=1.41 l=16.6
xs3b t2 t3 vss sky130_fd_pr__res_high_po w=1.41 l=16.6
xs3c t2 t3 vss sky130_fd_pr__res_high_po w=1.41 l=16.6
xs3d t2 t3 vss sky130_fd_pr__res_high_po w=1.41 l=16.6
xs4a t3 t4 vss sky130_fd_pr__res_high_po w=1.41 l=16.6
xs4b t3 t4 vss sky130_fd_pr__res_high_po w=1.41 l=16.6
xs4c t3 t4 vss sky130_fd_pr__res_high_po w=1.41 l=16.6
xs4d t3 t4 vss sky130_fd_pr__res_high_po w=1.41 l=16.6
xs5a t4 t5 vss sky130_fd_pr__res_high_po w=1.41 l=16.6
xs5b t4 t5 vss sky130_fd_pr__res_high_po w=1.41 l=16.6
xs5c t4 t5 vss sky130_fd_pr__res_high_po w=1.41 l=16.6
xs5d t4 t5 vss sky130_fd_pr__res_high_po w=1.41 l=16.6
xs6a t5 t6 vss sky130_fd_pr__res_high_po w=1.41 l=16.6
xs6b t5 t6 vss sky130_fd_pr__res_high_po w=1.41 l=16.6
xs6c t5 t6 vss sky130_fd_pr__res_high_po w=1.41 l=16.6
xs6d t5 t6 vss sky130_fd_pr__res_high_po w=1.41 l=16.6
xs7a t6 t7 vss sky130_fd_pr__res_high_po w=1.41 l=16.6
xs7b t6 t7 vss sky130_fd_pr__res_high_po w=1.41 l=16.6
xs7c t6 t7 vss sky130_fd_pr__res_high_po w=1.41 l=16.6
xs7d t6 t7 vss sky130_fd_pr__res_high_po w=1.41 l=16.6

* tap switches, one closed per code
* Ron about 95 Ohm at ss, 1.62 V, -40 C with the channel at VDD/2. The tap
* takes the inner diffusions of the 10 um fingers, which halves the junction
* that loads the string.
xn0  t0 sel0  vg vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=12 ad=17.4  as=20.3  pd=123.5 ps=144.1
xp0  t0 sel0n vg vdd sky130_fd_pr__pfet_01v8_lvt w=80  l=0.35 nf=8  ad=11.6  as=14.5  pd=82.32 ps=102.9
xn1  t1 sel1  vg vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=12 ad=17.4  as=20.3  pd=123.5 ps=144.1
xp1  t1 sel1n vg vdd sky130_fd_pr__pfet_01v8_lvt w=80  l=0.35 nf=8  ad=11.6  as=14.5  pd=82.32 ps=102.9
xn2  t2 sel2  vg vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=12 ad=17.4  as=20.3  pd=123.5 ps=144.1
xp2  t2 sel2n vg vdd sky130_fd_pr__pfet_01v8_lvt w=80  l=0.35 nf=8  ad=11.6  as=14.5  pd=82.32 ps=102.9
xn3  t3 sel3  vg vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=12 ad=17.4  as=20.3  pd=123.5 ps=144.1
xp3  t3 sel3n vg vdd sky130_fd_pr__pfet_01v8_lvt w=80  l=0.35 nf=8  ad=11.6  as=14.5  pd=82.32 ps=102.9
xn4  t4 sel4  vg vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=12 ad=17.4  as=20.3  pd=123.5 ps=144.1
xp4  t4 sel4n vg vdd sky130_fd_pr__pfet_01v8_lvt w=80  l=0.35 nf=8  ad=11.6  as=14.5  pd=82.32 ps=102.9
xn5  t5 sel5  vg vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=12 ad=17.4  as=20.3  pd=123.5 ps=144.1
xp5  t5 sel5n vg vdd sky130_fd_pr__pfet_01v8_lvt w=80  l=0.35 nf=8  ad=11.6  as=14.5  pd=82.32 ps=102.9
xn6  t6 sel6  vg vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=12 ad=17.4  as=20.3  pd=123.5 ps=144.1
xp6  t6 sel6n vg vdd sky130_fd_pr__pfet_01v8_lvt w=80  l=0.35 nf=8  ad=11.6  as=14.5  pd=82.32 ps=102.9
xn7  t7 sel7  vg vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=12 ad=17.4  as=20.3  pd=123.5 ps=144.1
xp7  t7 sel7n vg vdd sky130_fd_pr__pfet_01v8_lvt w=80  l=0.35 nf=8  ad=11.6  as=14.5  pd=82.32 ps=102.9

.ends resistor_bank
