* ============================================================================
* damping_bank.sp               Damping bank, Q * R = 7.27 kOhm at code 100
* ============================================================================
* Same tapped string as resistor_bank on a 2.90 kOhm unit (res_high_po
* w=1.41 l=11.385). A shorter unit of the same width keeps the head share
* close to the loop unit's, so R2/R holds 0.7071 over temperature. Switches
* are 1.414x wider to keep Ron/R equal to the loop bank's.

.subckt damping_bank a vg sel0 sel0n sel1 sel1n sel2 sel2n sel3 sel3n
+ sel4 sel4n sel5 sel5n sel6 sel6n sel7 sel7n vdd vss

* fixed part, 4.35 kOhm
xf0  a  f1 vss sky130_fd_pr__res_high_po w=1.41 l=11.385
xf1  f1 t0 vss sky130_fd_pr__res_high_po w=1.41 l=11.385
xf2  f1 t0 vss sky130_fd_pr__res_high_po w=1.41 l=11.385

* steps, 0.725 kOhm each
xs1a t0 t1 vss sky130_fd_pr__res_high_po w=1.41 l=11.385
xs1b t0 t1 vss sky130_fd_pr__res_high_po w=1.41 l=11.385
xs1c t0 t1 vss sky130_fd_pr__res_high_po w=1.41 l=11.385
xs1d t0 t1 vss sky130_fd_pr__res_high_po w=1.41 l=11.385
xs2a t1 t2 vss sky130_fd_pr__res_high_po w=1.41 l=11.385
xs2b t1 t2 vss sky130_fd_pr__res_high_po w=1.41 l=11.385
xs2c t1 t2 vss sky130_fd_pr__res_high_po w=1.41 l=11.385
xs2d t1 t2 vss sky130_fd_pr__res_high_po w=1.41 l=11.385
xs3a t2 t3 vss sky130_fd_pr__res_high_po w=1.41 l=11.385
xs3b t2 t3 vss sky130_fd_pr__res_high_po w=1.41 l=11.385
xs3c t2 t3 vss sky130_fd_pr__res_high_po w=1.41 l=11.385
xs3d t2 t3 vss sky130_fd_pr__res_high_po w=1.41 l=11.385
xs4a t3 t4 vss sky130_fd_pr__res_high_po w=1.41 l=11.385
xs4b t3 t4 vss sky130_fd_pr__res_high_po w=1.41 l=11.385
xs4c t3 t4 vss sky130_fd_pr__res_high_po w=1.41 l=11.385
xs4d t3 t4 vss sky130_fd_pr__res_high_po w=1.41 l=11.385
xs5a t4 t5 vss sky130_fd_pr__res_high_po w=1.41 l=11.385
xs5b t4 t5 vss sky130_fd_pr__res_high_po w=1.41 l=11.385
xs5c t4 t5 vss sky130_fd_pr__res_high_po w=1.41 l=11.385
xs5d t4 t5 vss sky130_fd_pr__res_high_po w=1.41 l=11.385
xs6a t5 t6 vss sky130_fd_pr__res_high_po w=1.41 l=11.385
xs6b t5 t6 vss sky130_fd_pr__res_high_po w=1.41 l=11.385
xs6c t5 t6 vss sky130_fd_pr__res_high_po w=1.41 l=11.385
xs6d t5 t6 vss sky130_fd_pr__res_high_po w=1.41 l=11.385
xs7a t6 t7 vss sky130_fd_pr__res_high_po w=1.41 l=11.385
xs7b t6 t7 vss sky130_fd_pr__res_high_po w=1.41 l=11.385
xs7c t6 t7 vss sky130_fd_pr__res_high_po w=1.41 l=11.385
xs7d t6 t7 vss sky130_fd_pr__res_high_po w=1.41 l=11.385

* tap switches, one closed per code
xn0  t0 sel0  vg vss sky130_fd_pr__nfet_01v8_lvt w=170 l=0.15 nf=16 ad=24.65 as=27.73 pd=174.6 ps=196.5
xp0  t0 sel0n vg vdd sky130_fd_pr__pfet_01v8_lvt w=113 l=0.35 nf=12 ad=16.38 as=19.12 pd=116.5 ps=135.9
xn1  t1 sel1  vg vss sky130_fd_pr__nfet_01v8_lvt w=170 l=0.15 nf=16 ad=24.65 as=27.73 pd=174.6 ps=196.5
xp1  t1 sel1n vg vdd sky130_fd_pr__pfet_01v8_lvt w=113 l=0.35 nf=12 ad=16.38 as=19.12 pd=116.5 ps=135.9
xn2  t2 sel2  vg vss sky130_fd_pr__nfet_01v8_lvt w=170 l=0.15 nf=16 ad=24.65 as=27.73 pd=174.6 ps=196.5
xp2  t2 sel2n vg vdd sky130_fd_pr__pfet_01v8_lvt w=113 l=0.35 nf=12 ad=16.38 as=19.12 pd=116.5 ps=135.9
xn3  t3 sel3  vg vss sky130_fd_pr__nfet_01v8_lvt w=170 l=0.15 nf=16 ad=24.65 as=27.73 pd=174.6 ps=196.5
xp3  t3 sel3n vg vdd sky130_fd_pr__pfet_01v8_lvt w=113 l=0.35 nf=12 ad=16.38 as=19.12 pd=116.5 ps=135.9
xn4  t4 sel4  vg vss sky130_fd_pr__nfet_01v8_lvt w=170 l=0.15 nf=16 ad=24.65 as=27.73 pd=174.6 ps=196.5
xp4  t4 sel4n vg vdd sky130_fd_pr__pfet_01v8_lvt w=113 l=0.35 nf=12 ad=16.38 as=19.12 pd=116.5 ps=135.9
xn5  t5 sel5  vg vss sky130_fd_pr__nfet_01v8_lvt w=170 l=0.15 nf=16 ad=24.65 as=27.73 pd=174.6 ps=196.5
xp5  t5 sel5n vg vdd sky130_fd_pr__pfet_01v8_lvt w=113 l=0.35 nf=12 ad=16.38 as=19.12 pd=116.5 ps=135.9
xn6  t6 sel6  vg vss sky130_fd_pr__nfet_01v8_lvt w=170 l=0.15 nf=16 ad=24.65 as=27.73 pd=174.6 ps=196.5
xp6  t6 sel6n vg vdd sky130_fd_pr__pfet_01v8_lvt w=113 l=0.35 nf=12 ad=16.38 as=19.12 pd=116.5 ps=135.9
xn7  t7 sel7  vg vss sky130_fd_pr__nfet_01v8_lvt w=170 l=0.15 nf=16 ad=24.65 as=27.73 pd=174.6 ps=196.5
xp7  t7 sel7n vg vdd sky130_fd_pr__pfet_01v8_lvt w=113 l=0.35 nf=12 ad=16.38 as=19.12 pd=116.5 ps=135.9

.ends damping_bank
