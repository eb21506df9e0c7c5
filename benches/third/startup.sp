startup: third order, settling of the outputs after a supply ramp from 0 V
* ============================================================================
* startup.sp                    Third-order power-up from 0 V
* ============================================================================

.include spice/network3.sp
.include spice/filter3.sp
.include benches/fixture.sp

xdut inp inn outp outn ibias tm c0 c1 c2 c3 atb0 atb1 atb2 atb3 vdd 0 filter3
xsur sp sn inp inn outp outn ibias atb0 atb1 atb2 atb3 vdd 0 vdd surround

* 2 us supply ramp; the bias reference and the source follow it
vdd   vdd 0 pwl(0 0 2u {vdd})
vtm   tm  0 0
vc0   c0  0 0
vc1   c1  0 0
vc2   c2  0 0
vc3   c3  0 pwl(0 0 2u {vdd})

vsp   sp 0 pwl(0 0 2u {vdd/2})
vsn   sn 0 pwl(0 0 2u {vdd/2})

.control
set num_threads=1
tran 10n 40u uic
let last = length(time) - 1
let ep = abs(v(outp) - v(outp)[last])
let en = abs(v(outn) - v(outn)[last])
meas tran tp when ep=5m cross=last
meas tran tn when en=5m cross=last
let settle_us = 1e6 * (max(tp, tn) - 2u)

* A latched filter never leaves 0 V and would look settled, so the final
* common mode is held to VDD/2 as well.
let cm_err = abs((v(outp)[last] + v(outn)[last]) / 2 - v(vdd)[last] / 2)
if cm_err > 0.1
  let settle_us = 1000
end
echo "settle_us = $&settle_us"
.endc
.end
