# Vantune

Vantune is the anti-aliasing filter in front of the on-chip ADC of a SKY130
microcontroller. It is a second-order, fully differential active-RC
Butterworth low-pass with a 1.6 MHz corner, built as a Tow-Thomas loop of two
Miller op-amps. Every loop resistor is a 3-bit binary res_high_po bank, and
a production tester trims each die by stepping the code through a test mode
until the corner it reads on the analog test bus lies within 1.6 MHz ±10%.

Every analog block is a transistor-level SPICE subcircuit on the sky130A PDK
and the search logic is SystemVerilog. The op-amp, the loop and damping
banks, the test bus and the bias tree are drawn in Magic and pass DRC and
LVS, and every bench of the filter simulates their extracted netlists. The
switch driver, built from kit inverters, is simulated from its schematic,
and the wiring between blocks is an estimated load. A real-number
model of the filter, a self-checking logic bench around it and the stock
OpenROAD flow on the search logic complete the sign-off.

A third-order version with a 4-bit bank is built from the same blocks as a
second product with its own configuration (section 6). Its tester can also
trim each die once at room temperature, after which the corner stays
within 1.44 to 1.76 MHz at -40 °C, 125 °C, 1.62 V and 1.98 V.

## 1 Block diagram

```
            +----------- rfb, crossed (resistor_bank x2) <-------------------+
            |                                                                |
 inp/inn -[500 Ohm]-> rin -> opamp1 ---> rint -> opamp2 ---------------------+--> outp/outn
 (source)  (resistor_bank)   C1 10.0 pF  (resistor_bank)  C2 10.0 pF          |   ADC sampler:
                             rq (damping_bank)                                |   340 Ohm, 2 pF/side
 ibias -> bias_tree -> ib1, ib2, vcm     code[2:0] -> switch_driver -> byp0..byp2, byp0n..byp2n -> all eight banks
 test_mode -> test_mux: inp, inn, outp, outn -> 2 kOhm each -> atb[3:0]
 clk, rst_n, test_mode, too_high, too_low, code_in, code_load -> trim_search -> code, done, out_of_range
```

With R1 = R3 = R4 = R and R2 = 0.7071 R, the corner is 1/(2πRC) and Q is
R2/R. The code scales every bank together as R(code) = R (0.6 + 0.1 code),
so the code moves the corner while Q and the passband gain hold. Each bank
is a fixed part of 1.5 units in series with binary parts of 1, 1/2 and 1/4
unit, the LSB part nearest the virtual ground. Each part is bypassed by a
transmission gate that is closed while its code bit is 0, and the switch
driver gives each bit its gate pair from kit inverters. The loop unit is
4.05 kΩ and the damping unit 2.87 kΩ (res_high_po, w = 1.41 µm), and the
damping gates are 1.414 times wider, so Ron/R is the same in every bank.

At 1.62 V and -40 °C the lvt NMOS of a gate carries most of its current at
mid-rail, and its Ron rises with the node voltage while the PMOS's falls.
The gates that carry signal swing (bit 1 at code 001, bit 2 at 010 and 011)
are therefore balanced with a PMOS wider than the NMOS, the bit-2 gate has
two more fingers than the bit-1 gate, and the bit-0 gate, which sits at the
virtual ground, keeps a small PMOS. Every gate is under 1% of R at ss_cold
with its channel at VDD/2. The passive network (spice/network.sp) holds
the banks, the integrating capacitors, the bias, the driver and the test
bus, and spice/filter.sp joins it to the two op-amps, whose CMFB sense
inputs are tied to their outputs there. Each test-bus line is a 2 kΩ
isolation resistor and a gate of an lvt NMOS and a standard-Vt PMOS. The
bus is shared on the microcontroller, and another block may hold it at 0 V
or VDD while the filter runs, so the PMOS is standard-Vt to keep its
leakage out of the filter at 125 °C.

The op-amp is a two-stage Miller amplifier with an nfet_01v8_lvt input pair
(200 µA), a 450 µA PMOS second stage of 143/0.5 µm, a 2.7 pF Miller
capacitor with a 540 Ω nulling resistor, resistive CMFB on the first-stage
loads and a start-up branch. The benches load the outputs with an ADC's
sampling network: an lvt transmission gate of 340 Ω at ss, 1.62 V, -40 °C
with its channel at VDD/2, which settles 2 pF to 10 bits within 10 ns, and
2 pF per side.

## 2 Ports

The ports of the IP and the block that each one reaches first are listed in
the table below.

| Port                | Dir    | Cell | Description |
|---------------------|--------|------|-------------|
| vdd, vss            | supply | every block | 1.62 to 1.98 V, one supply for analog and logic |
| inp, inn            | in     | resistor_bank (rin), test_mux | signal at VDD/2 common mode, 500 Ω source per side |
| outp, outn          | out    | opamp (second), resistor_bank (rfb), test_mux | filtered signal, ADC sampler of 2 pF per side behind a switch |
| ibias               | in     | bias_tree | 20 µA, sunk into an NMOS diode |
| test_mode           | in     | trim_search, test_mux | enables the search and the test bus |
| too_high, too_low   | in     | trim_search | tester strobes, asynchronous |
| clk, rst_n          | in     | trim_search | MCU clock (20 ns) and power-on reset |
| code_in[2:0]        | in     | trim_search | stored trim code |
| code_load           | in     | trim_search | loads code_in outside test mode |
| code[2:0]           | out    | trim_search, switch_driver | trim code, 100 after reset |
| done, out_of_range  | out    | trim_search | search flags |
| atb[3:0]            | inout  | test_mux | analog test bus: inp, inn, outp, outn in test mode |

The asynchronous inputs must meet the timing in the next table.

| Rule | Value |
|------|-------|
| too_high or too_low high time | at least 2 clocks |
| strobe low time before the next strobe | at least 2 clocks |
| code_load high time | at least 2 clocks |
| code_in stable | from the rise of code_load until 4 clocks after it |

## 3 Operation

### 3.1 Normal mode

Outside test mode the filter passes the input to the ADC, the test bus is
isolated, and the strobes are ignored. Reset loads code 100. Firmware writes
the code that the tester read back through code_in and code_load after every
reset, following the timing rules above.

### 3.2 Trim search

Every entry to test mode loads code 100 and clears both flags. The tester
reads the corner as atb out against atb in, and strobes by the thresholds
in the next table. too_high raises the code by one (a larger R) and too_low
lowers it. A strobe counts once, at its rising edge, so the tester releases
it before each new measurement. done is set while neither strobe is high
and out_of_range is clear. A strobe past 000 or 111 sets out_of_range,
which holds the code until the next test-mode entry or reset. Two strobes
raised together give no step, but they can resolve one clock apart and give
one step. A strobe shorter than two clocks can be missed, and the next
measurement recovers it.

A strobe that is already high when reset is released or when test mode is
entered does not count, and it must fall and rise again. A strobe raised on
the same clock as test_mode can settle one clock later and count, so the
tester raises its first strobe only after its first measurement. Outside
test mode, code, done and out_of_range hold their values, so a strobe still
high when test mode is left keeps done clear until the next entry. The
third-order version runs the same logic at width 4, from code 1000 between
0000 and 1111 (section 6).

The tester's thresholds are given in the next table.

| Test-mode reading | Strobe |
|-------------------|--------|
| above 1.7582 MHz  | too_high |
| 1.4415 to 1.7582 MHz | none, the search ends |
| below 1.4415 MHz  | too_low |

The thresholds lie 0.1% inside the 1.44 to 1.76 MHz of the trimmed-corner
rows. The tester reads with the ADC sampler open, and the reading then
differs from the normal-mode corner by up to 0.1% (row trim_mode_diff). A
reading taken with the sampler closed differs by more than 0.1% at ss,
1.62 V, 125 °C. The normal-mode corner itself moves by 0.02 to 0.05%
between the sampler closed and open, so no reading can equal it in both
states. With the window guarded by the 0.1%, a reading inside it belongs
to a normal-mode corner inside the rows, and every reading outside the
rows still raises a strobe.

The 0.1% and the guard hold without device mismatch. With device mismatch
at ss, 1.62 V, -40 °C the reading differs from the same die's normal-mode
corner by more than 0.1% on some dies, so the guard does not cover every
die there. At 1.62 V and -40 °C each bus line conducts through its lvt
NMOS alone, whose resistance follows the line's DC level. The input lines
sit at the source's VDD/2, but the output lines sit at the op-amps' output
common mode, which mismatch moves. The four lines then no longer cancel in
the tester's out/in ratio, and the error takes the sign of the
common-mode error.

The guarded window is 22.0% wide against a largest step of 15.3%. The
thresholds are defined once, in vantune/tester.py, for the trim, model and
logic benches.

## 4 Results

### 4.1 Runs

Every figure of this section names the run that made it. The runs are
listed in the next table. Run V9 was made on the circuit described above,
with every analog block drawn, and run V8 is the clean-clone run before
it, which passed every row but took longer than the 25-minute budget of
`make test`. Runs V7, C1, M2, Y2 and H3 were made with only the op-amp
drawn, and runs X3, T2 and DR2 before the test-bus PMOS became standard-Vt
(section 4.9). M1 and Y1 were made on the tapped-string banks with the
first ADC switch. They are kept where they were not repeated and say so.
The layout figures were plotted from the drawings of run V9 (`make
layout-plot`) and the other figures of doc/figures from its run folder,
except the drift and yield plots.

| Run | Command | Commit | Source | Date |
|-----|---------|--------|--------|------|
| V10 | `bash .ci/run` on a clean clone under a folder whose name holds capitals, with an empty HOME and CI=true (`make test`, every configuration in signoff/, both products) | 3cdbeff | every drawn block extracted, fingers merged; switch drivers and 4-bit banks schematic | 2026-12-25 |
| V9 | `bash .ci/run` on a clean clone under a folder whose name holds capitals, with an empty HOME and CI=true (`make test`, every configuration in signoff/) | 32ef0bd | every drawn block extracted, fingers merged; switch driver schematic | 2026-12-25 |
| V8 | the same command, 1,528 s of `make test` (section 4.1) | 0c694d9 | every drawn block extracted finger by finger; switch driver schematic | 2026-12-25 |
| V7 | the same command | 2ccc70a | both op-amps extracted, other blocks schematic | 2026-12-25 |
| V6 | the same command, failed at the flow bench | 6e4f24c | both op-amps extracted, other blocks schematic | 2026-12-25 |
| V5 | the same command, failed at trim_mode_diff (section 4.9) and out of memory | 82e5fd3 | both op-amps extracted, other blocks schematic | 2026-12-25 |
| C1 | `make trim` in a clone under a folder from mktemp, whose name holds capitals | 51b0818 | both op-amps extracted, other blocks schematic | 2026-12-25 |
| M2 | `make offset300`, tt and ss_cold | 6065619 | both op-amps extracted, other blocks schematic | 2026-12-25 |
| Y2 | `make yield`, 1000 draws at tt | 77257e7 | model on binary-bank parameters | 2026-12-25 |
| H3 | `make holding`, ff_cold | 6065619 | both op-amps extracted, other blocks schematic | 2026-12-25 |
| X3 | `make crossings`, 17 crossings | f2488d9 | both op-amps extracted, other blocks schematic | 2026-12-24 |
| T2 | `make thd`, ss_cold | f2488d9 | both op-amps extracted, other blocks schematic | 2026-12-24 |
| DR2 | `make drift` | d367d19 | both op-amps extracted, other blocks schematic | 2026-12-24 |
| MX1 | `signoff sim signoff/test_mux.toml lines --corner tt --samples 30` | 32ef0bd | test bus extracted | 2026-12-25 |
| A1 | `signoff sim signoff/third_order.toml ac`, tt and ss_hot_rclow, with 10 pF integrating MIMs | 707fe55 with 10 pF MIMs | third order, op-amps, bias trees and test bus extracted | 2026-12-25 |
| A2 | the same, tt and ss_hot_rclow, with the damping bank on the loop unit (Q = 1) | 707fe55 with l = 16.29 µm in damping_bank4 | the same | 2026-12-25 |
| SN1 | `signoff sim signoff/third_order.toml ac` and `stb` at ss_hot_rclow with 0.25 to 4 pF added on each biquad summing node | 475c1dd with the added capacitors | the same | 2026-12-25 |
| B1 | operating point of the third order with ammeters in the op-amps' bias lines, tt, ss_cold, ss_hot and ff_cold | a376022 with the ammeters | the same | 2026-12-25 |
| M1 | `make offset300`, tt and ss_cold | netlists of 8da509e | string banks, first ADC switch | 2026-12-24 |

In run V10, with both products, `make test` took 782 s on 8 cores. The
configurations ran side by side: signoff/third_order.toml on three cores in
756 s (711 s of rows and 44 s of its fault), signoff/vantune.toml on three
in 564 s (436 s of rows and 127 s of faults), signoff/crossings.toml on two
in 383 s, signoff/opamp.toml in 45 s and the four other drawn blocks' own
configurations in 9 to 18 s each. Run V10 reproduced every figure of
signoff/vantune.toml and signoff/crossings.toml from run V9, and the logic
bench's checks rose from 669 to 761 with the directed bench of section 4.3.

In run V9 `make test` took 392 s on 8 cores and the whole `.ci/run` 398 s.
The configurations ran side by side: signoff/vantune.toml on five cores in
371 s (242 s of rows and 127 s of faults), signoff/crossings.toml on three
in 206 s, signoff/opamp.toml in 36 s and the four other drawn blocks' own
configurations in 6 to 14 s each. Run V8 simulated the same drawings
finger by finger, as Magic extracts them, so the filter's netlist held
about 980 transistors against about 100 in the schematic, and `make test`
took 1,528 s (vantune.toml 1,507 s, crossings.toml 1,330 s). Since run V9
the filter's configurations simulate each extraction with its parallel
fingers merged into one device of nf fingers (section 5), which keeps
every extracted capacitor. At ss_cold the merge moved the trimmed corner
by +0.03%, the corner at code 000 by +0.08% and THD by 0.5 dB (runs V8 and
V9). Run V5 had started the configurations on every core each, and three
stability runs of about 2.7 GB each were ended by the kernel for want of
memory, so each configuration has its own share of the cores. Run V6
failed at the flow bench, because the parallel make's job flags reached the
stock flow. flow/run.sh now drops them.

### 4.2 Specification rows

All figures in the next table come from run V9, `signoff run
signoff/vantune.toml`. Every drawn block is its extracted layout
(capacitance only, parallel fingers merged) and the switch driver is its
schematic. The Source column names what the figure saw, where "every drawn
block" means both op-amps, the six loop banks, the two damping banks, the
test bus and the bias tree. Each figure is the worst over the four corners:
tt (1.8 V, 27 °C), ss_cold (1.62 V, -40 °C, R and C high), ss_hot (1.62 V,
125 °C, R and C high) and ff_cold (1.98 V, -40 °C, R and C low). signoff
labels every row of this configuration "met on the schematic"; the run
folder's cells.spice holds each block's extraction. The normal-mode
figures of the trim and offset benches are the worst of the test bus
floating, held at 0 V and held at VDD.

| Row | Limit | Worst | Corner | Source |
|-----|-------|-------|--------|--------|
| trim_f3db, corner after the search | 1.44 to 1.76 MHz | 1.4483 MHz | ss_cold | every drawn block, V9 |
| trim_done | 1 | 1 | all | every drawn block, V9 |
| trim_in_range (out_of_range) | 0 | 0 | all | every drawn block, V9 |
| f3db_code100, tt only | 1.52 to 1.68 MHz | 1.6006 MHz | tt | every drawn block, V9 |
| peak_000 | ≤ 0.5 dB | 0.148 dB | ff_cold | every drawn block, V9 |
| peak_111 | ≤ 0.5 dB | 0.034 dB | ff_cold | every drawn block, V9 |
| thd, searched code | ≤ -60 dB | -77.4 dB | ss_cold | every drawn block, V9 |
| thd_stretch, tt only | ≤ -70 dB | -112.6 dB | tt | every drawn block, V9 |
| pm_oa1_dm_000 / _111 | ≥ 55° | 72.5° / 71.6° | ff_cold | every drawn block, V9 |
| pm_oa1_cm_000 / _111 | ≥ 55° | 102.2° / 100.8° | ss_hot | every drawn block, V9 |
| pm_oa2_dm_000 / _111 | ≥ 55° | 65.1° / 62.2° | ff_cold | every drawn block, V9 |
| pm_oa2_cm_000 / _111 | ≥ 55° | 95.5° / 97.7° | ss_hot | every drawn block, V9 |
| startup, after a 0 V supply ramp | ≤ 20 µs | 0.45 µs | ss_cold | every drawn block, V9 |
| offset, \|mean\| + 3σ of 30 seeds | ≤ 20 mV | 6.92 mV | ss_hot | every drawn block, V9 |
| supply, 1.8 V and 27 °C | ≤ 2.6 mA | 2.499 mA | ff_cold | every drawn block, V9 |
| noise, 1 kHz to 10 MHz, tt only, from .noise | ≤ 150 µVrms | 83.0 µVrms | tt | every drawn block, V9 |
| model_f3db, model against transistors over the eight codes | ≤ 3% | 0.55% | ss_cold | model and every drawn block, V9 |
| flow_violations, routing and antenna | 0 | 0 | no corner | flow, V9 |
| flow_period | ≤ 20 ns | 20 ns | no corner | flow, V9 |
| flow_derate, early and late | ≥ 5% | 5% | no corner | flow, V9 |
| setup_slow / setup_fast | ≥ 0 ns | 8.059 / 9.370 ns | ss_100C_1v60 / ff_n40C_1v95 | flow, V9 |
| hold_slow / hold_fast | ≥ 0 ns | 0.254 / 0.124 ns | ss_100C_1v60 / ff_n40C_1v95 | flow, V9 |
| logic_bench, failed checks of the search bench around the model | 0 | 0 of 761 | tt | model and RTL, V10 |
| logic_reset, outputs X or Z after reset | 0 | 0 of 2307 | tt | RTL, V9 |

The project holds some figures of its own, listed in the next table (run
V9). The rows of the drawn blocks' own configurations are in section 5.

| Row | Limit | Worst | Corner | Source |
|-----|-------|-------|--------|--------|
| cm_error, output common mode of both op-amps against VDD/2 | ≤ 25 mV | 8.8 mV | ss_cold | every drawn block, V9 |
| gm_oa1_dm_000 / _111, gain margin | ≥ 10 dB | 17.3 / 13.3 dB | ss_cold | every drawn block, V9 |
| gm_oa1_cm_000 / _111 | ≥ 10 dB | 23.2 / 22.7 dB | ss_hot | every drawn block, V9 |
| gm_oa2_dm_000 / _111 | ≥ 10 dB | 13.5 / 11.8 dB | ss_cold | every drawn block, V9 |
| gm_oa2_cm_000 / _111 | ≥ 10 dB | 22.0 / 21.6 dB | ss_hot | every drawn block, V9 |
| reach_111, corner at code 111 | ≤ 1.707 MHz | 1.664 MHz | ff_cold | every drawn block, V9 |
| reach_000, corner at code 000 | ≥ 1.483 MHz | 1.988 MHz | ss_hot | every drawn block, V9 |
| bank_ratio_low / _high, R2/R over the eight codes | 0.7071 ±0.5% | 0.7063 / 0.7083 | ss_hot / ff_cold | drawn banks and switch-driver schematic, V9 |
| summing_node_000, first op-amp input at code 000 | ≤ 5.6 pF | 5.37 pF | ff_cold | drawn banks and switch-driver schematic, V9 |
| startup_latched, start from the latched state | ≤ 20 µs | 0.57 µs | ss_hot | every drawn block, V9 |
| trim_mode_diff, test-mode reading with the ADC sampler open against normal-mode corner | ≤ 0.1% | 0.087% | ss_hot | every drawn block, V9 |
| trim_reload, code after reset and reload | 1 | 1 | all | every drawn block, V9 |
| kick_settle, sampler closed onto capacitors reset to VCM, time to 0.88 mV | ≤ 100 ns | 19.4 ns | ss_hot | every drawn block, V9 |
| logic_smoke, failed checks of the logic smoke bench | 0 | 0 | no corner | RTL, V9 |
| model_code_match, search code from model and transistor corners | 1 | 1 | all | model and every drawn block, V9 |
| model_step_min / _max, corner step of one count in the model | ≥ 5% / ≤ 21.9% | 7.49% / 15.35% | ss_cold / ff_cold | model, V9 |

The search lands at code 100, 011, 010 and 111 at tt, ss_cold, ss_hot and
ff_cold. The response at codes 000, 100 and 111 is plotted in
doc/figures/ac_response.png (doc/plot_response.py, run V9). The noise is an
estimate from .noise, because ngspice has no periodic noise analysis.

Six planted faults are patches that signoff applies to a copy, each listed
in the next table with what catches it in run V9, or in run V10 for the
third order's. The two bank faults
change the schematic and the drawing alike, so that LVS passes and only a
row of the filter can catch them, and their copies rebuild the
extractions (`make extract`).

| Fault | Patch | Configuration | Caught by |
|-------|-------|---------------|-----------|
| damping bank built on the loop bank's unit length | tests/faults/damping_unit_slip.patch | signoff/vantune.toml | row bank_ratio_high |
| bit-1 and bit-2 bypass gates of both banks on each other's gate lines | tests/faults/loop_bank_bits_swapped.patch | signoff/vantune.toml | row model_step_min, through the model |
| strobe directions exchanged in trim_search | tests/faults/strobe_direction_swapped.patch | signoff/vantune.toml | row logic_smoke |
| input-pair row drawn with its gates exchanged | tests/faults/pair_row_gates_swapped.patch | signoff/opamp.toml | LVS |
| one bit-0 unit of the loop bank left unstrapped | tests/faults/bank_unit_unstrapped.patch | signoff/resistor_bank.toml | LVS |
| bit-0 part of the 4-bit bank left at the 3-bit bank's quarter unit | tests/faults/bank4_bit0_quarter_unit.patch | signoff/third_order.toml | row step_max (run V10) |

### 4.3 Model against the transistors

The model (model/filter_model.sv) is the Tow-Thomas loop in its
differential half circuit. Each op-amp has a finite DC gain, a dominant pole
set by its GBW, a second pole, an input offset and a cubic output term. Each
virtual ground carries its bank, wire and op-amp input capacitance, and each
bank current is g (v - τ dv/dt - x), with the bank's transfer delay τ at
its code. It steps on a 25 ps grid in Icarus, and model/corner_meter.sv
takes its corner from the Fourier sum of its impulse response. The model
bench takes every parameter from block simulations at its corner, never
from the filter's own response: the op-amps in open loop into their loads
in the filter, an inverting amplifier of gain -1 for HD3, each bank's
resistance, virtual-ground capacitance and delay at the eight codes (from
its own DC and AC simulation), the integrating MIM and the estimated wire
loads of spice/network.sp. The corner meter is tested on a first-order
response with a 300 kHz corner and a second-order one with Q = 2
(tests/test_corner_meter.py).

The next table gives the model and transistor corners of run V9 at three
of the eight codes.

| Code | tt model / transistors | ss_cold | ss_hot | ff_cold |
|------|------------------------|---------|--------|---------|
| 000 | 2.7025 / 2.7005 MHz | 2.0974 / 2.0859 | 1.9892 / 1.9873 | 3.6783 / 3.6758 |
| 100 | 1.6014 / 1.6005 MHz | 1.2777 / 1.2744 | 1.1890 / 1.1882 | 2.1676 / 2.1661 |
| 111 | 1.2339 / 1.2336 MHz | 1.0012 / 1.0009 | 0.9218 / 0.9210 | 1.6652 / 1.6645 |

The worst difference over the eight codes and four corners is +0.55%, at
code 000 at ss_cold.
Without the bank delay the model read up to 2.5% low, worst at code 011,
where the closed bit-2 gate's junctions sit inside the bank. The search rule
picks the same code from both tables at every corner.
doc/figures/model_error.png plots the error at every code and corner, and
doc/figures/response_codes.png the transistor response at the eight codes
at tt (both by doc/plot_model.py from run V9).

The logic bench (tests/logic/trim_search_bench.sv) runs trim_search on the
model at the block parameters of its corner and over 200 draws spread by
the PDK's R and C process spread and mismatch of the binary banks. Each
draw scales every bank's transfer delay with its resistance and has a seed
of its own, so benches/logic.py runs the draws in jobs of ten over up to
eight worker processes and the result does not depend on the worker count.
The tester in the bench strobes by the thresholds of section 3.2. Its
sequences are a reset in a search, leaving and re-entering test mode and
out_of_range at both ends with parameters outside the reach. A directed
bench without the model (tests/logic/trim_search_directed.sv) takes
power-on reset, strobes outside test mode, a held strobe, both strobes
together, strobes at the two-clock minimum, both ends, a reset during a
search, code_load at minimum timing and ignored in test mode, and the
three edge cases of section 3.2: a strobe high at reset release, a strobe
on the clock of test-mode entry (and one clock before and after it) and
test mode dropped while a strobe is high. The directed bench, the smoke
bench and the reset test run at width 3 here and at width 4 in
signoff/third_order.toml. Run V10 gave 0 failures in 761 checks, a model
trim yield of 100% over the 200 draws, and no unknown output in 2307
reset checks. At width 4 it gave 0 failures in 114 directed checks, 0 in
47 smoke checks and no unknown output in 4611 reset checks.

Run Y2 (`make yield`, 1000 draws at tt) gave a model trim yield of 100%
with 0 failures in 3090 checks. The untrimmed corner at code 100 has a mean
of 1.6059 MHz and a σ of 72.9 kHz (4.54%), from 1.3445 to 1.8704 MHz.
The search lands 975 draws at code 100, 16 at 101 and 9 at 011, and every
trimmed corner lies between 1.4419 and 1.7560 MHz. doc/figures/yield.png
plots the draws (doc/plot_yield.py).

### 4.4 Crossing corners

The short benches ran at seventeen crossings (run X3): ss, sf and fs at
125 °C with low R and C, ss at -40 °C with low R and C, ff at 125 °C and
-40 °C with high R and C, fs and sf at -40 °C with high R and C, each at
1.62 V and at 1.98 V, and ff at 1.98 V, 125 °C with low R and C. The benches
were ac, stb, cm, startup, startup_latch, bank, offset and trim. The rows
of supply, noise, the model, the logic bench and the flow were not run at
the crossings. Every row run there was met; the worst figures are in the
next table.

| Figure | Limit | Worst at a crossing | Crossing |
|--------|-------|---------------------|----------|
| trim_f3db | 1.44 to 1.76 MHz | 1.4427 / 1.6945 MHz | sf_cold_rchigh / ss_cold_rclow |
| trim_mode_diff | ≤ 0.1% | 0.0986% | ss_hot_rclow |
| pm_oa2_dm_111 / _000 | ≥ 55° | 57.5° / 62.7° | fs_hot_rclow / fs_hot_rclow_1v98 |
| pm_oa1_dm_111 / _000 | ≥ 55° | 66.9° / 70.9° | fs_hot_rclow / fs_hot_rclow_1v98 |
| pm_oa1_cm / pm_oa2_cm | ≥ 55° | 89.1° / 84.3° | fs_hot_rclow |
| gm_oa2_dm_111 / _000 | ≥ 10 dB | 10.7 / 12.7 dB | sf_cold_rchigh_1v98 |
| gm_oa1_dm_111 / _000 | ≥ 10 dB | 12.0 / 16.0 dB | sf_cold_rchigh_1v98 / sf_cold_rchigh |
| peak_000 / peak_111 | ≤ 0.5 dB | 0.286 / 0.061 dB | ss_hot_rclow |
| reach_111 / reach_000 | ≤ 1.707 / ≥ 1.483 MHz | 1.6946 / 1.9699 MHz | ss_cold_rclow / ff_hot_rchigh |
| cm_error | ≤ 25 mV | 14.5 mV | fs_hot_rclow_1v98 |
| startup | ≤ 20 µs | 0.58 µs | sf_cold_rchigh |

Run X3 was made before the test-bus PMOS became standard-Vt and before
the tester guarded its window, and was not repeated. Every crossing where
an earlier design missed a row is a corner of signoff/crossings.toml, which
CI runs with the benches ac, stb, cm, startup and trim: fs_hot_rclow,
ff_hot_rchigh, ss_hot_rclow, ss_cold_rclow and sf_hot_rclow from earlier
work, ff_hot_rclow_1v98 (second op-amp margin with the weak ADC switch),
sf_cold_rchigh_1v98 (gain margin 9.6 dB, before the nulling resistor went
to 540 Ω), sf_cold_rchigh (trimmed corner 1.4395 MHz, before code 100
moved to 1.604 MHz) and sf_m32c_rchigh (sf, 1.62 V, -32 °C with high R
and C, where the trimmed corner fell under 1.44 MHz before the tester
guarded its window). doc/failures.rst gives each case. No row of that
configuration reads THD, so its trim bench leaves out the distortion runs.
The next table gives the worst of its figures in run V9, with every drawn
block extracted.

| Figure | Limit | Worst at a kept crossing | Crossing |
|--------|-------|--------------------------|----------|
| trim_f3db | 1.44 to 1.76 MHz | 1.4437 / 1.6954 MHz | sf_cold_rchigh / ss_cold_rclow |
| trim_mode_diff | ≤ 0.1% | 0.0959% | ss_hot_rclow |
| trim_done / trim_in_range | 1 / 0 | 1 / 0 | all nine |
| pm_oa2_dm_111 / pm_oa1_dm_111 | ≥ 55° | 57.8° / 67.1° | fs_hot_rclow |
| gm_oa2_dm_111 / gm_oa1_dm_111 | ≥ 10 dB | 10.8 / 12.2 dB | sf_cold_rchigh_1v98 |
| peak_000 / peak_111 | ≤ 0.5 dB | 0.277 / 0.060 dB | ss_hot_rclow |
| reach_111 / reach_000 | ≤ 1.707 / ≥ 1.483 MHz | 1.6954 / 1.9707 MHz | ss_cold_rclow / ff_hot_rchigh |
| cm_error | ≤ 25 mV | 12.8 mV | fs_hot_rclow |
| startup | ≤ 20 µs | 0.49 µs | sf_cold_rchigh |

At sf_m32c_rchigh code 011 reads 1.4403 MHz on the test bus, under the
tester's 1.4415 MHz, so the search goes on to code 010 at 1.6138 MHz.

### 4.5 Distortion against amplitude and summing-node load

Run T2 (`make thd`) searches at ss_cold and measures THD at 100 kHz at the
searched code 011 with the ADC sampler closed. The next table gives
the figures.

| Output | THD |
|--------|-----|
| 1.0 Vppd | -78.4 dB |
| 1.5 Vppd | -72.5 dB |
| 2.0 Vppd | -70.0 dB |

The banks' gates load the first op-amp's inputs. The bank bench measures
one summing node (input, feedback and damping banks as drawn and the 20 fF
wire estimate between them) as Im(Y)/ω at 1 MHz, with the results below
(run V9). The drawn banks added 0.17 to 0.23 pF at code 000 to the 3.28 to
5.14 pF of their schematics (run V7).

| Code | tt | ss_cold | ss_hot | ff_cold |
|------|----|---------|--------|---------|
| 000 | 5.32 pF | 3.51 pF | 5.22 pF | 5.37 pF |
| 100 | 3.55 pF | 2.69 pF | 3.57 pF | 3.52 pF |
| 111 | 1.25 pF | 1.32 pF | 1.36 pF | 1.14 pF |

### 4.6 Offset over 300 seeds

Run M2 (`make offset300`, 300 fixed seeds on the binary banks, each seed
the worst of the three test-bus states) gave the output offsets in the
next table.

| Corner | Mean | σ | \|mean\| + 3σ |
|--------|------|---|---------------|
| tt | -0.01 mV | 2.20 mV | 6.62 mV |
| ss_cold | -0.01 mV | 2.27 mV | 6.83 mV |

The test bus moved no seed's offset by more than 3.5 µV at either corner.
Run M1, on the string banks, had given 7.56 and 7.82 mV.

### 4.7 Held-code drift

Run DR2 (`make drift`, made before the test-bus PMOS became standard-Vt
and not repeated) trims at 27 °C and 1.8 V with the whole tester
search, holds the code and measures the normal-mode corner at the other
conditions. The next table gives the drift from the corner at the trim
condition.

| Corner, passives | Code | 27 °C, 1.8 V | -40 °C | 125 °C | 1.62 V | 1.98 V |
|------------------|------|--------------|--------|--------|--------|--------|
| tt, nominal | 100 | 1.6005 MHz | +2.55% | -5.46% | -0.30% | +0.11% |
| ss, R and C high | 010 | 1.6000 MHz | +2.23% | -5.27% | -0.87% | +0.32% |
| ff, R and C low | 110 | 1.7549 MHz | +2.60% | -5.68% | -0.02% | -0.01% |

The temperature drift comes from the temperature coefficient of
res_high_po. The supply drift at ss comes from the bypass gates, whose Ron
rises as the supply falls. At ff the search stops at the first code inside
the window, near its upper edge, so the held corner reaches 1.801 MHz at
-40 °C. Drift is not a row of the specification. doc/figures/drift.png
plots the table (doc/plot_drift.py).

### 4.8 Tester that holds its strobe

Run H3 (`make holding`) trims at ff_cold with a tester that leaves too_high
high when the next step needs it again. The first strobe steps the code from
100 (2.167 MHz) to 101 (1.981 MHz). No further rising edge reaches the
logic, so the code stays at 101 with done clear until the tester's limit of
nine strobes, and the filter ends outside the window. This is the specified
behaviour of a held strobe, so the tester must release each strobe before
its next measurement (section 3.2). The bench reads the code, done and
out_of_range after every strobe and finds each as the search rules give it.

### 4.9 Test bus in normal mode

The analog test bus is shared on the microcontroller, so the trim and
offset benches run the filter in normal mode with the bus floating, and
with every line held at 0 V and at VDD through 100 Ω by another block. The
normal-mode corner, THD and offset rows take the worst of the three, and
trim_mode_diff compares the test-mode reading, taken with the ADC sampler
open, with the normal-mode corner in all six states of the bus and the
sampler. In run V9 the bus state moved the normal-mode corner by under
0.0001% over the four corners and the nine kept crossings (figure
trim.bus_shift_pct).

With lvt bus gates the off PMOS of a line held at VDD leaked about 20 µA
at fs, 1.62 V, 125 °C with low R and C (an operating point of run V5's
deck), which moved the corner by 0.04% and trim_mode_diff to 0.126% (run
V5). The bus PMOS is therefore standard-Vt, and the lvt NMOS is 30 µm wide
so that the gate stays under 500 Ω at VDD/2 at ss, 1.62 V, -40 °C.

### 4.10 ADC drive

The filter drives a 10-bit ADC at 5 MS/s, whose tracking phase is 100 ns.
The kick bench finds the code by the trim bench's own search at each
corner, sets the output to 0.5 V differential and closes the sampler by a
kit clock inverter pair onto its 2 pF capacitors. The capacitors start
either reset to VCM, as an ADC that resets them after each conversion
leaves them, or at 0 V and VDD, the worst charge an ADC can leave against
that output. Row kick_settle holds the first case within 0.88 mV (half an
LSB of a 1.8 V differential full scale) of its final value 100 ns after
the sampler closes. The next table gives the time after the close from
which the differential voltage on the capacitors stays within each band,
and the same for the common mode at 0.88 mV (run V9).

| Corner | Code | Reset to VCM: 0.88 / 0.44 / 0.22 mV | Common mode | From the rails: 0.88 / 0.44 / 0.22 mV | Common mode |
|--------|------|--------------------------------------|-------------|----------------------------------------|-------------|
| tt | 100 | 19.0 / 21.0 / 22.4 ns | 19.7 ns | 55.8 / 324.3 / 406.7 ns | 150.1 ns |
| ss_cold | 011 | 15.9 / 17.0 / 17.9 ns | 9.7 ns | 58.2 / 89.7 / 415.6 ns | 181.1 ns |
| ss_hot | 010 | 19.4 / 25.2 / 28.5 ns | 8.8 ns | 48.2 / 335.4 / 423.5 ns | 139.5 ns |
| ff_cold | 111 | 14.3 / 15.3 / 16.0 ns | 20.3 ns | 80.4 / 341.9 / 418.2 ns | 137.2 ns |

With the capacitors reset to VCM the charge settles through the sampler
and the output stage in under 30 ns. From the rails the error crosses the
0.88 mV band within 81 ns, and the last part returns through the loop at
the filter's own response, which overshot by 0.43 to 0.66 mV 226 to 265 ns
after the close in run V7. An ADC that leaves its capacitors at the rails
therefore needs a tracking phase of about 425 ns for 0.22 mV.

### 4.11 Search, distortion and loop plots

Three more figures are plotted from the run folder of run V9 by `make
plots`. doc/figures/search_trace.png (doc/plot_trace.py) gives, at each
step of the search at ss_cold and ff_cold, the corner that the tester reads
on the test bus and the code, against the strobe window. At ss_cold one
too_low strobe takes the code from 100 (1.2740 MHz) to 011 (1.4481 MHz).
At ff_cold three too_high strobes take it from 100 (2.1670 MHz) through 101
and 110 to 111 (1.6649 MHz).

doc/figures/thd_spectrum.png (doc/plot_thd.py) gives the harmonics of the
differential output at the worst THD of the four corners: ss_cold, code
011, 1 Vppd at 100 kHz, where the third harmonic dominates and THD is
-77.4 dB. The three test-bus states give the same figure to 0.01 dB.

doc/figures/loop_oa1_dm.png (doc/plot_loop.py) gives the gain and phase of
the first op-amp's differential loop at code 111 at the corner of least
phase margin, ff_cold (71.6°), in the four sampler and test-bus modes of
the stability bench. The loop opened there starts near -180°, so -T is
plotted and its phase at 0 dB is the margin.

## 5 Layout

Each analog block is drawn by its own Magic script in layout/, which calls
the PDK's device procedures and places, wires and labels every device
itself. layout/paint.tcl holds the paint, via, tap and label helpers that
the scripts share, and layout/damping_bank.tcl sets the damping bank's unit
and gate sizes and then runs the loop bank's script. `make layout` writes
build/layout/BLOCK.gds. Each block has a configuration of kind analog in
signoff/ that checks it alone: zero DRC errors in Magic and KLayout, an LVS
match in netgen, Magic's capacitance extraction, and a row on the block at
the four corners on its extracted netlist. The next table describes each
drawing (run V9). The wiring capacitance is signoff's sum of the extracted
capacitors, those inside the kit's device cells included.

| Block | Size | Area | Wiring | Matching | Configuration, row and worst figure |
|-------|------|------|--------|----------|-------------------------------------|
| opamp | 163.8 × 176.8 µm | 28,966 µm² | 1,813 fF | input pair and first-stage loads in two rows each, ABBA over BAAB, a dummy at each row end with its gate on the rail; Miller branches, output stages and sinks mirrored about the centre line | signoff/opamp.toml, ol_gain 59.3 dB, banks_gain 54.2 dB, opamp_area, opamp_wiring (open) |
| resistor_bank | 46.3 × 27.8 µm | 1,287 µm² | 206 fF | the ten units in one row in one orientation at the kit's array pitch, a dummy unit at each end, parts formed by metal1 straps, the gates at the virtual-ground end | signoff/resistor_bank.toml, bank_step ≤ 22%: 16.34% (ff_cold) |
| damping_bank | 46.3 × 36.3 µm | 1,680 µm² | 261 fF | as the loop bank, on the 11.17 µm unit with gates 1.414 times wider | signoff/damping_bank.toml, damping_ratio ≤ 0.5%: 0.164% (ff_cold) |
| test_mux | 20.2 × 38.7 µm | 782 µm² | 125 fF | the four lines drawn by one procedure at one pitch; the resistor units in one row with a dummy at each end; the kit's inv_2 placed as a cell | signoff/test_mux.toml, line_mismatch ≤ 0.01%: 0.00022% (ss_hot) |
| bias_tree | 109.9 × 50.4 µm | 5,540 µm² | 610 fF | the NMOS pair and the PMOS trio each in one common-centroid row with a dummy at each end; the four divider units in one column with a dummy at each end; both under the two 5 pF MIMs | signoff/bias_tree.toml, bias_current_error ≤ 10%: 4.90% (ss_cold) |

The rows of the drawn blocks state each block's job. bank_step is the
largest corner step R(c+1)/R(c) - 1 between neighbouring codes, which must
stay inside the tester's guarded window of 22.0%. damping_ratio is the
worst error of R2/R against 0.7071 over the eight codes, measured against
the loop bank's schematic so that only the drawn damping bank is judged.
line_mismatch is the spread of the four test-bus lines' out/in ratio at
1.6 MHz into the tester's 500 Ω and 5 pF, a tenth of the 0.1% by which the
tester's reading may differ from the normal-mode corner. bias_current_error
is the worst error of the two 20 µA outputs, each into a copy of the
op-amp's reference diode. 18 µA in place of 20 µA costs the op-amp about
8% of its unity-gain frequency and 1° of phase into its banks, which every
row holds, so the tree may lose 10%.

The filter's configurations (signoff/vantune.toml, signoff/crossings.toml
and the sweeps) give every drawn block its layout key, and simulate
build/extracted/BLOCK.merged.spice. `make extract` writes it from signoff's
extraction of the block's own configuration with vantune/fingers.py, which
merges the fingers that share gate, bulk, model, length, width and their
two nets into one device of nf fingers with their diffusion areas and
perimeters summed, as the schematic writes them. Every capacitor is kept,
and signoff matches the merged netlist to the schematic before it is
simulated. The merge takes the filter's netlist from about 980 transistors
to about 100. spice/network.sp keeps only the estimated wire loads between
blocks.

The op-amp was redrawn from 306.6 × 193.4 µm (59,308 µm², 2,237 fF) to
fit the 0.12 mm² core. Its sinks have 24 fingers of 22.5 µm, its tail is
split either side of the lower input-pair row, the diode row shares the
lower load row, its channel tracks are 0.3 µm wide at 0.8 µm pitch, and
each PMOS row has a well of its own. The ABBA order puts a drain at each end
of a row, so each dummy is an off device between that drain and its rail,
and spice/opamp.sp lists the ten dummies for LVS. The extracted wiring fell
to 1,813 fF against the 1,118 fF of own row opamp_wiring, half the first
drawing's figure. signoff takes only a cell's area and size as row figures,
so benches/wiring.py sums the capacitors of the extraction for that row,
and it reads the same figure as signoff's own. Extracted alone, the kit's device cells of the drawing
hold 1,321 fF of it: each 36.5 µm MIM carries 116 fF between its plates
outside the device, the PMOS rows their well junctions, and each sink
112 fF of gate-to-strip coupling. The part that the script draws fell from
896 fF to 492 fF. The row stays open with its three attempts in
doc/attempts/ (section 9).

The row ol_gain loads the op-amp with 10 kΩ and 10 pF per side, a
characterisation load. The row banks_gain loads it as the first op-amp is
loaded in the filter: the integrating MIM, the drawn damping bank and the
drawn integrating bank at code 000, with their far ends at VDD/2. The next
table gives both (run V9).

| Corner | ol_gain | banks_gain (code 000) | Unity gain into the banks |
|--------|---------|-----------------------|---------------------------|
| tt | 60.6 dB | 54.9 dB | 45.8 MHz |
| ss_cold | 61.6 dB | 57.0 dB | 51.7 MHz |
| ss_hot | 59.3 dB | 54.2 dB | 34.0 MHz |
| ff_cold | 61.5 dB | 55.2 dB | 61.5 MHz |

The drawings are plotted in doc/figures/opamp_layout.png,
resistor_bank_layout.png, damping_bank_layout.png, test_mux_layout.png and
bias_tree_layout.png (`make layout-plot`, doc/plot_layout.py).

## 6 Third-order version

The third-order version is a second product of the same blocks. A real
pole at ω0 is placed ahead of a Tow-Thomas biquad at ω0, so that the
out-of-band input reaches the biquad's inner nodes already attenuated. The
real pole is a lossy integrator (rin0 = rf0 = R, C0 = C) with its own
op-amp, and the biquad is the second-order loop with its own damping bank.
The biquad takes the real pole's output crossed, so the whole filter keeps
the polarity of the second-order one. The second-order filter, its
configurations and its rows are unchanged by it.

### 6.1 Block diagram

```
 inp/inn -[500 Ohm]-> rin0 -> opamp0 (C0, rf0) -crossed-> rin -> opamp1 (C1, rq) -> rint -> opamp2 (C2) --+--> outp/outn
                      real pole, gain -1                  Tow-Thomas biquad, rfb crossed from outp/outn    |   ADC sampler
 ibias -> bias_tree -> ib1 (opamp1), ib2 -> bias_tree -> ib1 (opamp2), ib2 (opamp0)        vcm of both trees joined
 code[3:0] -> switch_driver4 -> byp0..byp3, byp0n..byp3n -> all twelve banks (ten resistor_bank4, two damping_bank4)
 test_mode -> test_mux: inp, inn, outp, outn -> atb[3:0]
 clk, rst_n, test_mode, too_high, too_low, code_in[3:0], code_load -> trim_search (WIDTH = 4) -> code[3:0], done, out_of_range
```

Every resistor is one resistor_bank4 (spice/resistor_bank4.sp): the loop
bank's unit (4.05 kΩ at tt) as a fixed part of 1.5 units in series with
binary parts of 1, 1/2, 1/4 and 1/8 unit, LSB nearest the virtual ground,
so R(code) = R (0.6 + 0.05 code) with R at code 1000. The bit-3 gate, which
carries the most swing at code 0111, is the loop bank's bit-2 gate, the
bit-2 and bit-1 gates its balanced bit-1 gate and the bit-0 gate its
small-PMOS bit-0 gate. The damping bank (spice/damping_bank4.sp) is the same
bank on a unit 0.92 times the loop unit (res_high_po l = 14.89 µm) with
gates 1/0.92 times wider, which sets the biquad's design Q at 0.92. At
Q = 1 the op-amps' excess phase would peak the response by 0.92 dB at code
0000 at ss, 1.62 V, 125 °C with low R and C (run A2). The integrating MIMs
are 9.49 pF, which centres code 1000 on 1.6 MHz at tt. The three op-amps
are the drawn op-amp. The bias tree gives two currents, so a second
instance, fed from the first one's ib2, biases opamp2 and opamp0. Its
outputs sit 9.6% under 20 µA at ss_cold against 4.9% for the first tree
(run B1), and every row is met with them.

### 6.2 Ports

The third-order version has the ports of section 2 with a 4-bit code, as
listed in the next table.

| Port                | Dir    | Cell | Description |
|---------------------|--------|------|-------------|
| code_in[3:0]        | in     | trim_search | stored trim code |
| code[3:0]           | out    | trim_search, switch_driver4 | trim code, 1000 after reset |

Every other port, its timing and the search rules of section 3 are those
of the second-order filter, with code 1000 after reset and every test-mode
entry, and out_of_range past 0000 or 1111.

### 6.3 Trim once at room temperature

The tester may trim each die once at 27 °C and 1.8 V with a window of 1.54
to 1.70 MHz (TRIM_ONCE in vantune/tester.py). The held-code drift of the
res_high_po banks is about -5.4% at 125 °C and +2.5% at -40 °C, so a die
trimmed into that window stays within 1.44 to 1.76 MHz at -40 °C and
125 °C (at 1.8 V) and at 1.62 V and 1.98 V (at 27 °C) without a second
trim. The combined extremes, such as -40 °C at 1.98 V, were not run. The window is
10.4% wide, wider than the largest 4-bit step of 8.9% (run V10), so every
die lands in it. This window is the tester's choice for this mode. The
specification's ±10% strobe rule is kept by the trimmed-corner rows, which
the same search meets with the guarded window of section 3.2. The logic
is the same in both modes.

### 6.4 Results

The rows of signoff/third_order.toml are the project's own, at the limits
of the specification's matching rows. The supply row is the exception: the
specification's 2.6 mA belongs to the second-order filter, and the third
order's own row is 3.9 mA for three op-amps. Every row holds at the four
corners of section 4.2 and at ss, 1.62 V, 125 °C with low R and C
(ss_hot_rclow), the crossing where the biquad peaks most. The trim-once
rows hold at tt, at ss with high R and C and at ff with low R and C, each
at 27 °C and 1.8 V. The op-amp, the bias trees and the test bus are their
extractions and the 4-bit banks and their driver their schematics. The
worst figure of each row from run V10 is given in the next table.

| Row | Limit | Worst | Corner | Source |
|-----|-------|-------|--------|--------|
| trim_f3db, trimmed corner | 1.44 to 1.76 MHz | 1.7398 MHz | ff_cold | drawn blocks extracted, 4-bit banks schematic |
| trim_done, trim_in_range, trim_reload | 1, 0, 1 | met | every corner | drawn blocks extracted, 4-bit banks schematic |
| trim_mode_diff | at most 0.1% | 0.0943% | ss_hot_rclow | drawn blocks extracted, 4-bit banks schematic |
| f3db_code1000, tt only | 1.52 to 1.68 MHz | 1.6046 MHz | tt | drawn blocks extracted, 4-bit banks schematic |
| peak_0000, peak_1111 | at most 0.5 dB | 0.447 dB, 0.022 dB | ss_hot_rclow | drawn blocks extracted, 4-bit banks schematic |
| loss_2x, loss at twice the trimmed corner | at least 17 dB | 17.95 dB | ff_cold | drawn blocks extracted, 4-bit banks schematic |
| thd, 1 Vppd at 100 kHz | at most -60 dB | -77.8 dB | ss_cold | drawn blocks extracted, 4-bit banks schematic |
| pm, 24 loops | at least 55° | 60.3° (opamp2 differential, 1111) | ss_hot_rclow | drawn blocks extracted, 4-bit banks schematic |
| gm, 24 loops | at least 10 dB | 12.4 dB (opamp2 differential, 1111) | ss_cold | drawn blocks extracted, 4-bit banks schematic |
| cm_error | at most 25 mV | 8.9 mV | ss_cold | drawn blocks extracted, 4-bit banks schematic |
| offset, 30 seeds, mean and 3σ | at most 20 mV | 7.95 mV | ss_hot | drawn blocks extracted, 4-bit banks schematic |
| startup, startup_latched | at most 20 µs | 0.47 µs, 0.50 µs | ss_cold, ss_hot | drawn blocks extracted, 4-bit banks schematic |
| noise, tt only | at most 150 µVrms | 98.9 µVrms | tt | drawn blocks extracted, 4-bit banks schematic |
| supply, 1.8 V and 27 °C | at most 3.9 mA | 3.75 mA | ff | drawn blocks extracted, 4-bit banks schematic |
| reach_1111 | at most 1.707 MHz | 1.6033 MHz | ff_cold | drawn blocks extracted, 4-bit banks schematic |
| reach_0000 | at least 1.483 MHz | 1.9937 MHz | ss_hot | drawn blocks extracted, 4-bit banks schematic |
| step_min, step_max | at least 2.5%, at most 10.38% | 3.14%, 8.87% | ss_cold, ss_hot_rclow | drawn blocks extracted, 4-bit banks schematic |
| bank_ratio_low, bank_ratio_high | 0.9154 to 0.9246 | 0.91967 to 0.92024 | ss_hot, ff_cold | 4-bit banks and driver, schematic |
| summing_node_0000 | at most 9.8 pF | 6.37 pF | ff_cold | 4-bit banks and driver, schematic |
| held_low, held_high, trimmed once | 1.44 to 1.76 MHz | 1.5211 to 1.7402 MHz | tt, ff_trim_rclow | drawn blocks extracted, 4-bit banks schematic |
| logic_bench, logic_reset, logic_smoke, width 4 | 0 failures | 0 | RTL | RTL, Icarus |

The biquad's summing node carries 6.37 pF at code 0000, more than the
5.6 pF that the second-order filter allows. Its own row is 9.8 pF, because
3.78 pF more on each biquad summing node would bring peak_0000 at
ss_hot_rclow to 0.5 dB, while the first op-amp's phase margin at code 0000
hardly moves with 4 pF more (run SN1). The planted fault
tests/faults/bank4_bit0_quarter_unit.patch keeps the 3-bit bank's quarter
unit as bit 0, which doubles the first step, and step_max catches it
(run V10).

doc/figures/third_order_codes.png plots the response at the sixteen codes
at the four corners (doc/plot_codes.py) and doc/figures/third_order_held.png
the corner held after one trim at 27 °C and 1.8 V (doc/plot_held.py), both
from run V10.

## 7 Commands

On a fresh machine of the project's image, a clone needs two commands: the
first runs the tester's search on the whole circuit at one corner (tt by
default), and the second builds everything and runs the whole sign-off.
Each installs the vantune package and its test dependencies first.

```
make trim                   # tt; also CORNER=ss_cold, ss_hot or ff_cold
make test
```

The trim bench writes the searched and reloaded codes as three bits (100),
the pins after every strobe, the test-mode corner, the normal-mode corners
in every state of the ADC sampler and the test bus, the flags and THD to
its run folder's log, build/signoff/vantune.sim.trim/spec/trim/tt/command.log
at tt. The terminal shows one summary line and the rows. An unknown
corner name fails at once with the list of known ones. Both commands run
from a checkout at any path (run C1 used a folder whose name holds
capitals, which ngspice's d_cosim model would otherwise lowercase).
`make test` builds the co-simulation image, the layouts and their merged
extractions, synthesises the logic, runs the Python tests and `signoff run`
on every configuration in signoff/, then prints the pending list. The
configurations run side by side, each product's on three of every eight
cores, the crossings' on the rest and each drawn block's own on one, so
that no more large simulations run at once than there are cores.

The trim and drift benches serve both products of the filter. Their
options are listed in the next table.

| Option | Values | Default |
|--------|--------|---------|
| --product | second or third | second |
| --width | code bits of the product's bank | 3 for second, 4 for third |
| --window | LOW,HIGH in MHz | 1.4415,1.7582 (guarded window) |

The third-order product includes spice/network3.sp and spice/filter3.sp,
starts its search at code 1000 and runs build/cosim/trim_search4_cosim.vvp
in the loop. Its tester may also trim once at room temperature with the
window of 1.54 to 1.70 MHz (TRIM_ONCE in vantune/tester.py). The tester
gives up on a die after 2^width + 1 strobes, which is 9 for three bits and
17 for four. The drift bench also prints the lowest and highest corner of
the four held conditions (held_min_mhz and held_max_mhz). Every command
bench runs ngspice through vantune/ngspice.py, which fails a run on a
non-zero exit, an error line, an interrupted simulation, a file that
cannot be opened, a mismatch warning of d_cosim or a missing measure.

```
make trim-third CORNER=ss_hot_rclow   # the third order's search at one of its corners
make model CORNER=ss_cold   # model against the transistors at one corner
make flow                   # stock OpenROAD flow on trim_search
make extract                # the layouts and their merged extractions
```

The runs below are too long for CI. Their results are recorded in
section 4.

```
make crossings              # every short bench at the eighteen crossings
make thd                    # THD at 1.0, 1.5 and 2.0 Vppd at ss_cold, searched code
make offset300              # offset bench, 300 seeds at tt and ss_cold
make drift                  # held-code drift at tt, ss and ff
make holding                # trim at ff_cold with a strobe-holding tester
make yield                  # model search over 1000 draws, doc/figures/yield.png
make layout-plot            # doc/figures/BLOCK_layout.png, needs $PYTHON_EXE with klayout
make plots RUN="run V9"     # the figures of doc/figures but the layouts, installs matplotlib
```

## 8 Tools

The project needs the commands below, which come with the machine image.

| Tool | Use |
|------|-----|
| signoff | sign-off of every row; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 with XSPICE d_cosim | every bench; the trim bench runs the logic through Icarus inside ngspice |
| Icarus Verilog 13 | logic benches, the corner-meter tests and the co-simulation image |
| Yosys with read_slang | synthesis check on sky130_fd_sc_hd |
| Magic, Netgen, KLayout | layout of every drawn block, its DRC, extraction and LVS |
| sky130A PDK in $PDK_ROOT | device models, device procedures and the standard-cell netlists |
| Python 3.11, numpy, pytest | the vantune extractors and their tests |
| OpenROAD-flow-scripts in $FLOW_HOME, platform sky130hd | the flow bench on trim_search |

`.ci/run` installs the Python packages and make, and stops if a tool of the
image is missing. The Makefile stops at once if PDK_ROOT is unset, and
`make layout-plot` if PYTHON_EXE is unset.

## 9 Open items

signoff/pending holds one row, the op-amp's own row opamp_wiring. Its
extracted wiring is 1,813 fF against the 1,118 fF that is half the first
drawing's figure (run V9). The kit's device cells alone hold 1,321 fF, so
no drawing of these devices can meet it, and the three attempts are
recorded in doc/attempts/. Every row of the specification and every other
own row is met at the four corners and at the kept crossings (run V9). The
seventeen crossings of run X3 were not run again after the test-bus PMOS
became standard-Vt, the tester guarded its window and the blocks were
drawn.

Some margins are thin and are listed here because a later change can take
them. The second op-amp's differential margin at code 111 is 57.8° at fs,
1.62 V, 125 °C with low R and C, and its gain margin 10.8 dB at sf, 1.98 V,
-40 °C with high R and C. The test-mode corner lies 0.096% from the
normal-mode corner at ss, 1.62 V, 125 °C with low R and C, against the 0.1%
by which the tester guards its window. At the slow passive corners the
search lands on code 011 near the window's lower edge (1.4483 MHz at
ss_cold, 1.4437 MHz at sf, -40 °C with high R and C), and code 111 reaches
1.6954 MHz against the 1.707 MHz of reach_111 at ss, -40 °C with low R and
C. The summing node carries 5.37 pF of its 5.6 pF at ff_cold (all run V9).

The test bus's own row sees the drawing without device mismatch. With 30
mismatch seeds at tt on its extraction (run MX1) the four lines spread by
0.004 to 0.021%, σ 0.005%, against the row's 0.01%. That run holds all
four lines at one level, so it cannot see the reading error under mismatch
of section 3.2. No row holds the reading with mismatch.

The op-amp's unity-gain frequency at ss_hot is 36.4 MHz into the
characterisation load and 34.0 MHz into its banks at code 000 (run V9),
under the 42 MHz that the plan budgets. Every row that depends on it is
met, and the margin and test-mode rows leave no room to raise it with the
compensation alone.

The whole core is not drawn as one layout yet.

The third-order version's 4-bit banks and their driver are simulated from
their schematics, since no block is drawn for them yet. Its rows were run at
the four corners, ss_hot_rclow and the three trim corners only. The
crossings of section 4.4, the ADC drive bench, the model and the 300-seed
offset run were not run on it. Its second bias tree is fed from the first
one's mirror, so its two currents sit 9.6% under 20 µA at ss_cold (run
B1). A bias tree with a third output would hold them within the first
tree's 4.9%. The peaking at code 0000 at ss_hot_rclow is 0.447 dB of the
0.5 dB row, the test-mode corner lies 0.094% from the normal-mode corner
there against the tester's 0.1% guard, and the trimmed corner reaches
1.7398 MHz of 1.76 MHz at ff_cold (all run V10).

## 10 Layout of the repository

| Folder | Contents |
|--------|----------|
| spice/ | one hand-written subcircuit per block, the passive networks and the tops of both products |
| layout/ | one Magic script per drawn block and the helpers they share |
| rtl/ | trim_search and its co-simulation wrapper |
| model/ | the real-number model of the filter and its corner meter |
| flow/ | the stock-flow settings, constraints and timing script of trim_search |
| benches/ | ngspice decks, the command benches, the fixture and the post scripts; benches/third/ holds the third order's decks |
| vantune/ | corner, THD, phase-margin and gain-margin extractors, the finger merge of the extractions, the ngspice runner and the tester's windows |
| tests/ | Python tests, the logic benches, cases and planted faults |
| signoff/ | sign-off configurations of both products and the drawn blocks, each product's included cells, the second order's shared rows, locked limits and the pending list |
| sweeps/ | the configurations of the crossing, distortion, drift and holding-tester runs outside CI |
| doc/ | design review, design failures, the recorded attempts of open rows, figures and their generators |
