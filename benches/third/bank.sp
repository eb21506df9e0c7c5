bank: third order, R(code) of the four-bit banks, their ratio and the summing-node capacitance
* ============================================================================
* bank.sp                       Four-bit banks and summing-node load
* ============================================================================
* The biquad's summing rig is one input of its first op-amp: the input and
* feedback loop banks, the damping bank and the estimated wire load on one
* virtual ground. The real pole's rig holds its input and feedback banks
* and the wire load. Far ends sit at AC ground, and each capacitance is
* Im(Y)/w at 1 MHz. The two rigs are driven in separate runs, because the
* shared code lines would couple one into the other.

xdrv   c0 c1 c2 c3 byp0 byp0n byp1 byp1n byp2 byp2n byp3 byp3n vdd 0 switch_driver4
xloop  la vg byp0 byp0n byp1 byp1n byp2 byp2n byp3 byp3n vdd 0 resistor_bank4
xdamp  da vg byp0 byp0n byp1 byp1n byp2 byp2n byp3 byp3n vdd 0 damping_bank4

* biquad summing rig
xsin   sa vs byp0 byp0n byp1 byp1n byp2 byp2n byp3 byp3n vdd 0 resistor_bank4
xsfb   sa vs byp0 byp0n byp1 byp1n byp2 byp2n byp3 byp3n vdd 0 resistor_bank4
xsq    sa vs byp0 byp0n byp1 byp1n byp2 byp2n byp3 byp3n vdd 0 damping_bank4
cws    vs 0 20f

* real-pole summing rig
xs0in  sa vs0 byp0 byp0n byp1 byp1n byp2 byp2n byp3 byp3n vdd 0 resistor_bank4
xs0fb  sa vs0 byp0 byp0n byp1 byp1n byp2 byp2n byp3 byp3n vdd 0 resistor_bank4
cws0   vs0 0 20f

vdd   vdd 0 {vdd}
vvg   vg  0 {vdd/2}
vla   la  0 {vdd/2+0.01}
vda   da  0 {vdd/2+0.01}
vsa   sa  0 {vdd/2}
vvs   vs  0 dc {vdd/2} ac 1
vvs0  vs0 0 dc {vdd/2} ac 0
vc0   c0  0 0
vc1   c1  0 0
vc2   c2  0 0
vc3   c3  0 0

.control
set num_threads=1
op
set vhi = $&v(vdd)
setplot const
let code = 0
let rmin = 1
let rmax = 0
while code < 16
  alter vc0 dc = (code % 2) * $vhi
  alter vc1 dc = (floor(code / 2) % 2) * $vhi
  alter vc2 dc = (floor(code / 4) % 2) * $vhi
  alter vc3 dc = floor(code / 8) * $vhi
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

* biquad, codes 0000 and 1000
foreach code 0 8
  alter vc0 dc = ($code % 2) * $vhi
  alter vc1 dc = (floor($code / 2) % 2) * $vhi
  alter vc2 dc = (floor($code / 4) % 2) * $vhi
  alter vc3 dc = floor($code / 8) * $vhi
  ac lin 1 1meg 1meg
  let csum = imag(-i(vvs)) / (2 * pi * 1e6) * 1e12
  if $code = 0
    echo "csum_0000 = $&csum"
  else
    echo "csum_1000 = $&csum"
  end
  destroy all
end

* real pole, code 0000
alter vc3 dc = 0
alter @vvs[acmag] = 0
alter @vvs0[acmag] = 1
ac lin 1 1meg 1meg
let csum = imag(-i(vvs0)) / (2 * pi * 1e6) * 1e12
echo "csum0_0000 = $&csum"
.endc
.end
