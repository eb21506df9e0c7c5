* ============================================================================
* test_mux.sp                   Analog test bus switches
* ============================================================================
* All four lines are identical, so the bus pole (2 kOhm isolation, gate Ron
* and the tester's 500 Ohm and 5 pF) cancels in the tester's out/in ratio.

.subckt test_mux inp inn outp outn test_mode atb0 atb1 atb2 atb3 vdd vss

* enable pair
xinv test_mode vss vss vdd vdd tmn sky130_fd_sc_hd__inv_2

* isolation, two 4 kOhm loop units in parallel each
xr0a inp  m0 vss sky130_fd_pr__res_high_po w=1.41 l=16.2
xr0b inp  m0 vss sky130_fd_pr__res_high_po w=1.41 l=16.2
xr1a inn  m1 vss sky130_fd_pr__res_high_po w=1.41 l=16.2
xr1b inn  m1 vss sky130_fd_pr__res_high_po w=1.41 l=16.2
xr2a outp m2 vss sky130_fd_pr__res_high_po w=1.41 l=16.2
xr2b outp m2 vss sky130_fd_pr__res_high_po w=1.41 l=16.2
xr3a outn m3 vss sky130_fd_pr__res_high_po w=1.41 l=16.2
xr3b outn m3 vss sky130_fd_pr__res_high_po w=1.41 l=16.2

* bus gates, Ron under 500 Ohm at VDD/2, ss, 1.62 V, -40 C
* Another block may hold the bus at VDD in normal mode, and an off lvt PMOS
* then leaks about 20 uA a line into the filter at fs and 125 C. The PMOS is
* standard-Vt, and the lvt NMOS alone is sized for the Ron.
xn0  m0 test_mode atb0 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp0  m0 tmn       atb0 vdd sky130_fd_pr__pfet_01v8 w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
xn1  m1 test_mode atb1 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp1  m1 tmn       atb1 vdd sky130_fd_pr__pfet_01v8 w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
xn2  m2 test_mode atb2 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp2  m2 tmn       atb2 vdd sky130_fd_pr__pfet_01v8 w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
xn3  m3 test_mode atb3 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp3  m3 tmn       atb3 vdd sky130_fd_pr__pfet_01v8 w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58

.ends test_mux
