cm: third order, output common mode of the three op-amps against VDD/2, codes 0000, 1000 and 1111
* ============================================================================
* cm.sp                         Output common mode of the three op-amps
* ============================================================================
* The error is taken from a transient end point, because a failed operating
* point would pass silently into a transient one.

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
vc3   c3  0 0

vsp   sp 0 {vdd/2}
vsn   sn 0 {vdd/2}

.control
set num_threads=1
op
set vhi = $&v(vdd)
setplot const
let worst = 0
foreach code 0 8 15
  alter vc0 dc = ($code % 2) * $vhi
  alter vc1 dc = (floor($code / 2) % 2) * $vhi
  alter vc2 dc = (floor($code / 4) % 2) * $vhi
  alter vc3 dc = floor($code / 8) * $vhi
  tran 10n 10u
  let last = length(time) - 1
  let err0 = 1000 * ((v(xdut.o0p)[last] + v(xdut.o0n)[last]) / 2 - $vhi / 2)
  let err1 = 1000 * ((v(xdut.o1p)[last] + v(xdut.o1n)[last]) / 2 - $vhi / 2)
  let err2 = 1000 * ((v(outp)[last] + v(outn)[last]) / 2 - $vhi / 2)
  echo "cm_oa0_$code = $&err0"
  echo "cm_oa1_$code = $&err1"
  echo "cm_oa2_$code = $&err2"
  let most = max(abs(err0), max(abs(err1), abs(err2)))
  set most = $&most
  destroy
  setplot const
  let worst = max(worst, $most)
end
echo "cm_err_mv = $&worst"
.endc
.end
