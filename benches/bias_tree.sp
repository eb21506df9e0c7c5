bias_tree: output currents into the op-amps' reference diodes and VCM
* ============================================================================
* bias_tree.sp                  Bias currents and VCM of the bias tree
* ============================================================================
* Each output is sunk into a copy of the op-amp's reference diode (xbias of
* spice/opamp.sp). A 0 V source in series reads each current.

xdut ibias ib1 ib2 vcm vdd 0 bias_tree

vdd  vdd 0 {vdd}
iib  vdd ibias 20u

* ammeters and the op-amps' reference diodes
vm1  ib1 d1 0
vm2  ib2 d2 0
xd1  d1 d1 0 0 sky130_fd_pr__nfet_01v8 w=24 l=2 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xd2  d2 d2 0 0 sky130_fd_pr__nfet_01v8 w=24 l=2 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16

.control
set num_threads=1
op
let ib1_ua = i(vm1) * 1e6
let ib2_ua = i(vm2) * 1e6
let error1 = abs(i(vm1) / 20u - 1) * 100
let error2 = abs(i(vm2) / 20u - 1) * 100
let ib_error_pct = max(error1, error2)
let vcm_error_mv = abs(v(vcm) - v(vdd) / 2) * 1000
echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"
echo "ib_error_pct = $&ib_error_pct"
echo "vcm_v = $&v(vcm)"
echo "vcm_error_mv = $&vcm_error_mv"
.endc
.end
