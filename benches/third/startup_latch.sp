startup_latch: third order, recovery from the latched state, supply already up
* ============================================================================
* startup_latch.sp              Third order from forced latched states
* ============================================================================
* All three op-amps start with their outputs at 0 V and their first-stage
* outputs at VDD, the state that PMOS loads alone would hold.

.include spice/network3.sp
.include spice/filter3.sp
.include benches/fixture.sp

xdut inp inn outp outn ibias tm c0 c1 c2 c3 atb0 atb1 atb2 atb3 vdd 0 filter3
xsur sp sn inp inn outp outn ibias atb0 atb1 atb2 atb3 vdd 0 vdd surround

vdd   vdd 0 {vdd}
vtm   tm  0 0
vc0   c0  0 0
vc1   c1  0 0
vc2   c2  0 0
vc3   c3  0 {vdd}

vsp   sp 0 {vdd/2}
vsn   sn 0 {vdd/2}

.ic v(outp)=0 v(outn)=0 v(xdut.o1p)=0 v(xdut.o1n)=0 v(xdut.o0p)=0 v(xdut.o0n)=0
+ v(xdut.xoa0.midp)={vdd} v(xdut.xoa0.midn)={vdd}
+ v(xdut.xoa1.midp)={vdd} v(xdut.xoa1.midn)={vdd}
+ v(xdut.xoa2.midp)={vdd} v(xdut.xoa2.midn)={vdd}

* The operating point holds the forced nodes and the transient starts from
* it. With uic the device charges are set from the forced nodes with every
* other node at 0 V, and the first point lands far from the forced state.
.control
set num_threads=1
tran 10n 30u

* ngspice drops an .ic on a node that the netlist lacks with only a
* message, so every forced node is read back at t = 0.
let forced_error = 0
foreach node outp outn xdut.o1p xdut.o1n xdut.o0p xdut.o0n
  let forced_error = max(forced_error, abs(v($node)[0]))
end
foreach node xdut.xoa0.midp xdut.xoa0.midn xdut.xoa1.midp xdut.xoa1.midn xdut.xoa2.midp xdut.xoa2.midn
  let forced_error = max(forced_error, abs(v($node)[0] - v(vdd)[0]))
end
let forced_error_mv = 1000 * forced_error
echo "forced_error_mv = $&forced_error_mv"

let last = length(time) - 1
let ep = abs(v(outp) - v(outp)[last])
let en = abs(v(outn) - v(outn)[last])
meas tran tp when ep=5m cross=last
meas tran tn when en=5m cross=last
let settle_latch_us = 1e6 * max(tp, tn)

let cm_err = abs((v(outp)[last] + v(outn)[last]) / 2 - v(vdd)[last] / 2)
if cm_err > 0.1 or forced_error_mv > 1
  let settle_latch_us = 1000
end
echo "settle_latch_us = $&settle_latch_us"
.endc
.end
