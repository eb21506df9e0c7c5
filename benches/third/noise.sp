noise: third order, differential output noise at code 1000, 1 kHz to 10 MHz
* ============================================================================
* noise.sp                      Third-order output noise from .noise
* ============================================================================
* Integrated from .noise (ngspice has no periodic noise analysis). The
* default solver is kept, because KLU breaks .noise.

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

vsp   sp 0 dc {vdd/2} ac 1
vsn   sn 0 {vdd/2}

.control
set num_threads=1
noise v(outp,outn) vsp dec 20 1k 10meg
setplot noise2
let vn_uvrms = 1e6 * onoise_total
echo "vn_uvrms = $&vn_uvrms"
.endc
.end
