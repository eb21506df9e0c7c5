cm: output common mode of both op-amps against VDD/2, codes 000, 100 and 111
* ============================================================================
* cm.sp                         Output common mode of both op-amps
* ============================================================================
* The error is taken from a transient end point, because a failed operating
* point would pass silently into a transient one.

.include spice/network.sp
.include spice/filter.sp
.include benches/fixture.sp

xdut inp inn outp outn ibias tm c0 c1 c2 atb0 atb1 atb2 atb3 vdd 0 filter
xsur sp sn inp inn outp outn ibias atb0 atb1 atb2 atb3 vdd 0 vdd surround

vdd   vdd 0 {vdd}
vtm   tm  0 0
vc0   c0  0 0
vc1   c1  0 0
vc2   c2  0 0

vsp   sp 0 {vdd/2}
vsn   sn 0 {vdd/2}

.control
set num_threads=1
op
set vhi = $&v(vdd)
setplot const
let worst = 0
foreach code 0 4 7
  alter vc0 dc = ($code % 2) * $vhi
  alter vc1 dc = (floor($code / 2) % 2) * $vhi
  alter vc2 dc = floor($code / 4) * $vhi
  tran 10n 10u
  let last = length(time) - 1
  let err1 = 1000 * ((v(xdut.o1p)[last] + v(xdut.o1n)[last]) / 2 - $vhi / 2)
  let err2 = 1000 * ((v(outp)[last] + v(outn)[last]) / 2 - $vhi / 2)
  echo "cm_oa1_$code = $&err1"
  echo "cm_oa2_$code = $&err2"
  let both = max(abs(err1), abs(err2))
  set both = $&both
  destroy
  setplot const
  let worst = max(worst, $both)
end
echo "cm_err_mv = $&worst"
.endc
.end
