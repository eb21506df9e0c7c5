offset: differential output offset at code 100, one mismatch sample
* ============================================================================
* offset.sp                     Output offset, inputs at VCM
* ============================================================================

.include spice/network.sp
.include spice/filter.sp
.include benches/fixture.sp

xdut inp inn outp outn ibias tm c0 c1 c2 atb0 atb1 atb2 atb3 vdd 0 filter
xsur sp sn inp inn outp outn ibias atb0 atb1 atb2 atb3 vdd 0 vdd surround

vdd   vdd 0 {vdd}
vtm   tm  0 0
vc0   c0  0 0
vc1   c1  0 0
vc2   c2  0 {vdd}

* inputs at VCM through the source impedance
vsp   sp 0 {vdd/2}
vsn   sn 0 {vdd/2}

.control
set num_threads=1
op
let vos = 1000 * (v(outp) - v(outn))
echo "vos_mv = $&vos"
.endc
.end
