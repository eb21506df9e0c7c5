damping_bank: damping to loop bank ratio at every code
* ============================================================================
* damping_bank.sp               Damping bank against the loop bank
* ============================================================================
* Both banks share the gate lines and one virtual ground at VDD/2, each far
* end 10 mV above it. The loop bank is its schematic, so the ratio judges
* the drawn damping bank.

xdamp da vg byp0 byp0n byp1 byp1n byp2 byp2n vdd 0 damping_bank
xloop la vg byp0 byp0n byp1 byp1n byp2 byp2n vdd 0 resistor_bank

vdd   vdd   0 {vdd}
vvg   vg    0 {vdd/2}
vda   da    0 {vdd/2+0.01}
vla   la    0 {vdd/2+0.01}

* a code bit of 1 opens its gates: bypK low, bypKn high
vb0   byp0  0 {vdd}
vb0n  byp0n 0 0
vb1   byp1  0 {vdd}
vb1n  byp1n 0 0
vb2   byp2  0 {vdd}
vb2n  byp2n 0 0

.control
set num_threads=1
op
set vhi = $&v(vdd)
setplot const
let code = 0
let worst = 0
while code < 8
  let bit0 = code % 2
  let bit1 = floor(code / 2) % 2
  let bit2 = floor(code / 4)
  alter vb0  dc = (1 - bit0) * $vhi
  alter vb0n dc = bit0 * $vhi
  alter vb1  dc = (1 - bit1) * $vhi
  alter vb1n dc = bit1 * $vhi
  alter vb2  dc = (1 - bit2) * $vhi
  alter vb2n dc = bit2 * $vhi
  op
  let error = abs(i(vla) / i(vda) / 0.70711 - 1) * 100
  set error = $&error
  setplot const
  if $error > worst
    let worst = $error
  end
  let code = code + 1
end
echo "ratio_error_pct = $&worst"
.endc
.end
