* pair, extracted finger by finger
.subckt pair d1 d2 g s vdd vss
X0 d1 g s vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=0.5
X1 s g d1 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X2 d2 g s vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X3 d1 g vdd vdd sky130_fd_pr__pfet_01v8 ad=1.0 pd=6.0 as=1.0 ps=6.0 w=5 l=0.5
X4 d1 d2 vss sky130_fd_pr__res_high_po_1p41 l=16.29
C0 d1 vss 1.2f
C1 d1 d2 0.3f
.ends
