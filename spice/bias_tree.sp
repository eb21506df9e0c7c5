* ============================================================================
* bias_tree.sp                  Op-amp bias currents and common-mode reference
* ============================================================================
* ibias (20 uA) is sunk into mn0 and returned as one 20 uA current per
* op-amp, sourced into the op-amp's own NMOS diode. vcm is VDD/2 from a
* poly divider, decoupled by MIM to both rails.

.subckt bias_tree ibias ib1 ib2 vcm vdd vss

* input diode, long L for mirror accuracy
* At ss, 1.62 V, -40 C the PMOS diode's Vsg leaves xn1 little drain voltage.
* Both mirrors are wide enough that xn1 stays saturated there, with the
* outputs within 5% of 20 uA.
xn0  ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn1  pd    ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PMOS mirror, 20 uA per op-amp, L = 2 for output resistance
xp0  pd  pd vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xp1  ib1 pd vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xp2  ib2 pd vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58

* VCM divider, 37 kOhm per half (24 uA at 1.8 V)
xr0a vdd  r0m vss sky130_fd_pr__res_high_po w=1.41 l=80.0
xr0b r0m  vcm vss sky130_fd_pr__res_high_po w=1.41 l=80.0
xr1a vcm  r1m vss sky130_fd_pr__res_high_po w=1.41 l=80.0
xr1b r1m  vss vss sky130_fd_pr__res_high_po w=1.41 l=80.0

* decoupling, 2 x 5 pF
xc0  vcm vdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc1  vcm vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.ends bias_tree
