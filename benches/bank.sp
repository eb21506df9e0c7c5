bank: R(code) of the loop and damping banks and their ratio
* ============================================================================
* bank.sp                       Bank resistance at every code
* ============================================================================

xdrv   c0 c1 c2
+      sel0 sel0n sel1 sel1n sel2 sel2n sel3 sel3n sel4 sel4n sel5 sel5n sel6 sel6n sel7 sel7n
+      vdd 0 switch_driver
xloop  la vg
+      sel0 sel0n sel1 sel1n sel2 sel2n sel3 sel3n sel4 sel4n sel5 sel5n sel6 sel6n sel7 sel7n
+      vdd 0 resistor_bank
xdamp  da vg
+      sel0 sel0n sel1 sel1n sel2 sel2n sel3 sel3n sel4 sel4n sel5 sel5n sel6 sel6n sel7 sel7n
+      vdd 0 damping_bank

vdd   vdd 0 {vdd}
vvg   vg  0 {vdd/2}
vla   la  0 {vdd/2+0.01}
vda   da  0 {vdd/2+0.01}
vc0   c0  0 0
vc1   c1  0 0
vc2   c2  0 0

.control
set num_threads=1
op
set vhi = $&v(vdd)
setplot const
let code = 0
let rmin = 1
let rmax = 0
while code < 8
  alter vc0 dc = (code % 2) * $vhi
  alter vc1 dc = (floor(code / 2) % 2) * $vhi
  alter vc2 dc = floor(code / 4) * $vhi
  op
  let rl = 0.01 / (-i(vla))
  let rd = 0.01 / (-i(vda))
  let ratio = rd / rl
  echo "r_loop_$&const.code = $&rl"
  echo "r_damp_$&const.code = $&rd"
  set ratio = $&ratio
  setplot const
  if $ratio < rmin
    let rmin = $ratio
  end
  if $ratio > rmax
    let rmax = $ratio
  end
  let code = code + 1
end
echo "ratio_min = $&rmin"
echo "ratio_max = $&rmax"
.endc
.end
