* ============================================================================
* switch_driver.sp              One-hot tap select for the banks
* ============================================================================
* Each sel line drives the NMOS gates of one tap in all eight banks (up to
* 1.5 pF) and each seln line the PMOS gates (up to 1.9 pF).

.subckt switch_driver c0 c1 c2 sel0 sel0n sel1 sel1n sel2 sel2n sel3 sel3n
+ sel4 sel4n sel5 sel5n sel6 sel6n sel7 sel7n vdd vss

* code literals
xl0n c0  vss vss vdd vdd c0n sky130_fd_sc_hd__inv_2
xl0p c0n vss vss vdd vdd c0p sky130_fd_sc_hd__inv_2
xl1n c1  vss vss vdd vdd c1n sky130_fd_sc_hd__inv_2
xl1p c1n vss vss vdd vdd c1p sky130_fd_sc_hd__inv_2
xl2n c2  vss vss vdd vdd c2n sky130_fd_sc_hd__inv_2
xl2p c2n vss vss vdd vdd c2p sky130_fd_sc_hd__inv_2

* tap decode
xd0  c0n c1n c2n vss vss vdd vdd sel0n sky130_fd_sc_hd__nand3_4
xd1  c0p c1n c2n vss vss vdd vdd sel1n sky130_fd_sc_hd__nand3_4
xd2  c0n c1p c2n vss vss vdd vdd sel2n sky130_fd_sc_hd__nand3_4
xd3  c0p c1p c2n vss vss vdd vdd sel3n sky130_fd_sc_hd__nand3_4
xd4  c0n c1n c2p vss vss vdd vdd sel4n sky130_fd_sc_hd__nand3_4
xd5  c0p c1n c2p vss vss vdd vdd sel5n sky130_fd_sc_hd__nand3_4
xd6  c0n c1p c2p vss vss vdd vdd sel6n sky130_fd_sc_hd__nand3_4
xd7  c0p c1p c2p vss vss vdd vdd sel7n sky130_fd_sc_hd__nand3_4

* NMOS gate lines
xs0  sel0n vss vss vdd vdd sel0 sky130_fd_sc_hd__inv_4
xs1  sel1n vss vss vdd vdd sel1 sky130_fd_sc_hd__inv_4
xs2  sel2n vss vss vdd vdd sel2 sky130_fd_sc_hd__inv_4
xs3  sel3n vss vss vdd vdd sel3 sky130_fd_sc_hd__inv_4
xs4  sel4n vss vss vdd vdd sel4 sky130_fd_sc_hd__inv_4
xs5  sel5n vss vss vdd vdd sel5 sky130_fd_sc_hd__inv_4
xs6  sel6n vss vss vdd vdd sel6 sky130_fd_sc_hd__inv_4
xs7  sel7n vss vss vdd vdd sel7 sky130_fd_sc_hd__inv_4

.ends switch_driver
