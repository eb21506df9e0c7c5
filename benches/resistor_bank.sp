resistor_bank: R(code) of the loop bank and its largest corner step
* ============================================================================
* resistor_bank.sp              Loop bank resistance at every code
* ============================================================================
* One bank for each code, all on one virtual ground at VDD/2, each far end
* 10 mV above it. Gate lines go straight to the rails, as the switch driver
* holds them at DC. The corner steps by R(c+1)/R(c) between codes.

vdd  vdd 0 {vdd}
vvg  vg  0 {vdd/2}

* a code bit of 1 opens its gates: bypK low, bypKn high
*    a     vg byp0 byp0n byp1 byp1n byp2 byp2n
x000 a000  vg vdd  0     vdd  0     vdd  0     vdd 0 resistor_bank
x001 a001  vg 0    vdd   vdd  0     vdd  0     vdd 0 resistor_bank
x010 a010  vg vdd  0     0    vdd   vdd  0     vdd 0 resistor_bank
x011 a011  vg 0    vdd   0    vdd   vdd  0     vdd 0 resistor_bank
x100 a100  vg vdd  0     vdd  0     0    vdd   vdd 0 resistor_bank
x101 a101  vg 0    vdd   vdd  0     0    vdd   vdd 0 resistor_bank
x110 a110  vg vdd  0     0    vdd   0    vdd   vdd 0 resistor_bank
x111 a111  vg 0    vdd   0    vdd   0    vdd   vdd 0 resistor_bank

va000 a000 0 {vdd/2+0.01}
va001 a001 0 {vdd/2+0.01}
va010 a010 0 {vdd/2+0.01}
va011 a011 0 {vdd/2+0.01}
va100 a100 0 {vdd/2+0.01}
va101 a101 0 {vdd/2+0.01}
va110 a110 0 {vdd/2+0.01}
va111 a111 0 {vdd/2+0.01}

.control
set num_threads=1
op
let r = vector(8)
let r[0] = -0.01 / i(va000)
let r[1] = -0.01 / i(va001)
let r[2] = -0.01 / i(va010)
let r[3] = -0.01 / i(va011)
let r[4] = -0.01 / i(va100)
let r[5] = -0.01 / i(va101)
let r[6] = -0.01 / i(va110)
let r[7] = -0.01 / i(va111)
let step = 100 * (r[1,7] / r[0,6] - 1)
let r_100_kohm = r[4] / 1000
let step_max = vecmax(step)
let step_min = vecmin(step)
echo "r_100_kohm = $&r_100_kohm"
echo "step_max_pct = $&step_max"
echo "step_min_pct = $&step_min"
.endc
.end
