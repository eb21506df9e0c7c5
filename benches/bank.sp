bank: R(code) of the loop and damping banks, their ratio and the summing-node capacitance
* ============================================================================
* bank.sp                       Bank resistance and summing-node load
* ============================================================================
* The summing rig is one first op-amp input: the input and feedback loop
* banks, the damping bank and the estimated wire load on one virtual ground,
* whose far ends sit at AC ground. Its capacitance is Im(Y)/w at 1 MHz.

xdrv   c0 c1 c2 byp0 byp0n byp1 byp1n byp2 byp2n vdd 0 switch_driver
xloop  la vg byp0 byp0n byp1 byp1n byp2 byp2n vdd 0 resistor_bank
xdamp  da vg byp0 byp0n byp1 byp1n byp2 byp2n vdd 0 damping_bank

* summing rig
xsin   sa vs byp0 byp0n byp1 byp1n byp2 byp2n vdd 0 resistor_bank
xsfb   sa vs byp0 byp0n byp1 byp1n byp2 byp2n vdd 0 resistor_bank
xsq    sa vs byp0 byp0n byp1 byp1n byp2 byp2n vdd 0 damping_bank
cws    vs 0 20f

vdd   vdd 0 {vdd}
vvg   vg  0 {vdd/2}
vla   la  0 {vdd/2+0.01}
vda   da  0 {vdd/2+0.01}
vsa   sa  0 {vdd/2}
vvs   vs  0 dc {vdd/2} ac 1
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

foreach code 0 4 7
  alter vc0 dc = ($code % 2) * $vhi
  alter vc1 dc = (floor($code / 2) % 2) * $vhi
  alter vc2 dc = floor($code / 4) * $vhi
  ac lin 1 1meg 1meg
  let csum = imag(-i(vvs)) / (2 * pi * 1e6) * 1e12
  echo "csum_$code = $&csum"
  destroy all
end
.endc
.end
