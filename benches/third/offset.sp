offset: third order, differential output offset at code 1000, one mismatch sample
* ============================================================================
* offset.sp                     Third-order output offset, inputs at VCM
* ============================================================================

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

* inputs at VCM through the source impedance
vsp   sp 0 {vdd/2}
vsn   sn 0 {vdd/2}

* test bus floating, then held low and high by another block
.param bus_r = 1e15
.param bus_high = 0
xhold atb0 atb1 atb2 atb3 hold bus_holder r={bus_r}
vhold hold 0 {bus_high * vdd}

* Each seed reports the bus state with the largest offset, so the row
* holds the worst of the three.
.control
set num_threads=1
op
let vos = 1000 * (v(outp) - v(outn))
set float_mv = $&vos
alterparam bus_r = 100
reset
op
let vos = 1000 * (v(outp) - v(outn))
let rail_error = abs(v(atb0))
set low_mv = $&vos
set low_error = $&rail_error
alterparam bus_high = 1
reset
op
let vos_float = $float_mv
let vos_low = $low_mv
let vos_high = 1000 * (v(outp) - v(outn))
let rail_error = max(abs(v(atb0) - v(vdd)), $low_error)

let vos = vos_float
if abs(vos_low) > abs(vos)
  let vos = vos_low
end
if abs(vos_high) > abs(vos)
  let vos = vos_high
end

* A bus that did not reach its rail voids the seed.
if rail_error > 0.01
  let vos = 1000
end
echo "vos_float_mv = $&vos_float"
echo "vos_low_mv = $&vos_low"
echo "vos_high_mv = $&vos_high"
echo "vos_mv = $&vos"
.endc
.end
