* ============================================================================
* switch_driver4.sp             Bypass gate lines for the four-bit banks
* ============================================================================
* bypK is high while code bit K is 0 and closes the bit's NMOS gates in all
* twelve banks; bypKn drives the PMOS gates. Bit 3 drives the widest gates.

.subckt switch_driver4 c0 c1 c2 c3 byp0 byp0n byp1 byp1n byp2 byp2n byp3 byp3n vdd vss

* bit 0
xn0 c0   vss vss vdd vdd byp0  sky130_fd_sc_hd__inv_4
xp0 byp0 vss vss vdd vdd byp0n sky130_fd_sc_hd__inv_4

* bit 1
xn1 c1   vss vss vdd vdd byp1  sky130_fd_sc_hd__inv_4
xp1 byp1 vss vss vdd vdd byp1n sky130_fd_sc_hd__inv_4

* bit 2
xn2 c2   vss vss vdd vdd byp2  sky130_fd_sc_hd__inv_4
xp2 byp2 vss vss vdd vdd byp2n sky130_fd_sc_hd__inv_4

* bit 3
xn3 c3   vss vss vdd vdd byp3  sky130_fd_sc_hd__inv_8
xp3 byp3 vss vss vdd vdd byp3n sky130_fd_sc_hd__inv_8

.ends switch_driver4
