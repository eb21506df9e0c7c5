supply: third order, idle supply current at code 1000
* ============================================================================
* supply.sp                     Third-order idle supply current
* ============================================================================
* The current is averaged at the end of a transient, not taken from .op,
* because a failed operating point would pass silently into the transient.

.include spice/network3.sp
.include spice/filter3.sp
.include benches/fixture.sp

xdut inp inn outp outn ibias tm c0 c1 c2 c3 atb0 atb1 atb2 atb3 vdd 0 filter3
xsur sp sn inp inn outp outn ibias atb0 atb1 atb2 atb3 vdd 0 vdd surround

vdd   vdd 0 pwl(0 0 1u {vdd})
vtm   tm  0 0
vc0   c0  0 0
vc1   c1  0 0
vc2   c2  0 0
vc3   c3  0 pwl(0 0 1u {vdd})

vsp   sp 0 pwl(0 0 1u {vdd/2})
vsn   sn 0 pwl(0 0 1u {vdd/2})

.control
set num_threads=1
tran 10n 20u uic
meas tran idd avg i(vdd) from=18u to=20u
let idd_ma = -1000 * idd
echo "idd_ma = $&idd_ma"
.endc
.end
