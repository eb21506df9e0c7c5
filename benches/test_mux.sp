test_mux: out/in ratio of each test bus line into the tester at 1.6 MHz
* ============================================================================
* test_mux.sp                   Matching of the four test bus lines
* ============================================================================
* Each line in turn takes the AC drive while the other inputs hold VDD/2, so
* coupling to a neighbour loads a line and does not cancel.

xdut in0 in1 in2 in3 vdd atb0 atb1 atb2 atb3 vdd 0 test_mux

vdd  vdd 0 {vdd}
vin0 in0 0 dc {vdd/2} ac 0
vin1 in1 0 dc {vdd/2} ac 0
vin2 in2 0 dc {vdd/2} ac 0
vin3 in3 0 dc {vdd/2} ac 0

* tester lines, 500 Ohm and 5 pF each
rt0  atb0 t0 500
rt1  atb1 t1 500
rt2  atb2 t2 500
rt3  atb3 t3 500
ct0  t0 0 5p
ct1  t1 0 5p
ct2  t2 0 5p
ct3  t3 0 5p

.control
set num_threads=1
let gain = vector(4)

foreach k 0 1 2 3
  alter @vin{$k}[acmag] = 1
  ac lin 1 1.6meg 1.6meg
  let line = mag(v(t{$k}) / v(in{$k}))
  let gain[$k] = line
  echo "gain{$k} = $&line"
  alter @vin{$k}[acmag] = 0
end

let mismatch_pct = 100 * (vecmax(gain) / vecmin(gain) - 1)
echo "mismatch_pct = $&mismatch_pct"
.endc
.end
