# Vantune

Vantune is the anti-aliasing filter in front of the on-chip ADC of a SKY130
microcontroller. It is a second-order, fully differential active-RC
Butterworth low-pass with a 1.6 MHz corner, built as a Tow-Thomas loop of two
Miller op-amps. Every loop resistor is a 3-bit switched res_high_po bank, and
a production tester trims each die by stepping the code through a test mode
until the corner it reads on the analog test bus lies within 1.6 MHz ±10%.

Every analog block is a transistor-level SPICE subcircuit on the sky130A PDK
and the search logic is SystemVerilog. The first op-amp is drawn in Magic,
passes DRC and LVS, and every bench simulates both op-amps as its extracted
netlist. The other blocks are simulated from their schematics with estimated
wire loads. The real-number model, the logic bench around it and the
OpenROAD flow are not built yet.

## 1 Block diagram

```
            +----------- rfb, crossed (resistor_bank x2) <-------------------+
            |                                                                |
 inp/inn -[500 Ohm]-> rin -> opamp1 ---> rint -> opamp2 ---------------------+--> outp/outn
 (source)  (resistor_bank)   C1 10.0 pF  (resistor_bank)  C2 10.0 pF          |   ADC: switch
                             rq (damping_bank)                                |   and 2 pF/side
 ibias -> bias_tree -> ib1, ib2, vcm          code[2:0] -> switch_driver -> sel0..sel7 -> all eight banks
 test_mode -> test_mux: inp, inn, outp, outn -> 2 kOhm each -> atb[3:0]
 clk, rst_n, test_mode, too_high, too_low, code_in, code_load -> trim_search -> code, done, out_of_range
```

With R1 = R3 = R4 = R and R2 = 0.7071 R, the corner is 1/(2πRC) and Q is
R2/R. The code scales every bank together as R(code) = R (0.6 + 0.1 code),
so the code moves the corner while Q and the passband gain hold. Each bank
is a tapped res_high_po string: a fixed part of 1.5 units followed by seven
steps of a quarter unit. The switch driver decodes the code to one of eight
taps, and a single transmission gate connects that tap to the virtual
ground, so the closed gate carries no signal swing at any code. The
passive network (spice/network.sp) holds the banks, the integrating
capacitors, the bias, the driver and the test bus, and spice/filter.sp joins
it to the two op-amps, whose CMFB sense inputs are tied to their outputs
there.

## 2 Ports

The ports of the IP are listed in the table below.

| Port                | Dir    | Description |
|---------------------|--------|-------------|
| vdd, vss            | supply | 1.62 to 1.98 V, one supply for analog and logic |
| inp, inn            | in     | signal at VDD/2 common mode, 500 Ω source per side |
| outp, outn          | out    | filtered signal, ADC load of 2 pF per side behind a switch |
| ibias               | in     | 20 µA, sunk into an NMOS diode |
| test_mode           | in     | enables the search and the test bus |
| too_high, too_low   | in     | tester strobes, asynchronous |
| clk, rst_n          | in     | MCU clock (20 ns) and power-on reset |
| code_in[2:0]        | in     | stored trim code |
| code_load           | in     | loads code_in outside test mode |
| code[2:0]           | out    | trim code, 100 after reset |
| done, out_of_range  | out    | search flags |
| atb[3:0]            | inout  | analog test bus: inp, inn, outp, outn in test mode |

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
reads the corner as atb out against atb in. When the corner reads above
1.76 MHz it pulses too_high, which raises the code by one (a larger R). When
it reads below 1.44 MHz it pulses too_low. A strobe counts once, at its
rising edge, so the tester releases it before each new measurement. done is
set while neither strobe is high and out_of_range is clear. A strobe past 000
or 111 sets out_of_range, which holds the code until the next test-mode entry
or reset. Two strobes raised together give no step, but they can resolve one
clock apart and give one step. A strobe shorter than two clocks can be
missed, and the next measurement recovers it.

## 4 Results

### 4.1 Specification rows

All figures in the table below come from run V2, `signoff run
signoff/vantune.toml` inside `make test` on a clean clone. Both op-amps are
the extracted layout (capacitance only) and the other blocks are schematic
with estimated wire loads. Each figure is the worst over the four corners:
tt (1.8 V, 27 °C), ss_cold (1.62 V, -40 °C, R and C high), ss_hot (1.62 V,
125 °C, R and C high) and ff_cold (1.98 V, -40 °C, R and C low).

| Row | Limit | Worst | Corner | Source |
|-----|-------|-------|--------|--------|
| trim_f3db, corner after the search | 1.44 to 1.76 MHz | 1.4824 MHz | ss_hot | extracted op-amp, V2 |
| trim_done | 1 | 1 | all | extracted op-amp, V2 |
| trim_in_range (out_of_range) | 0 | 0 | all | extracted op-amp, V2 |
| f3db_code100, tt only | 1.52 to 1.68 MHz | 1.5913 MHz | tt | extracted op-amp, V2 |
| peak_000 | ≤ 0.5 dB | 0.125 dB | ff_cold | extracted op-amp, V2 |
| peak_111 | ≤ 0.5 dB | 0.037 dB | ff_cold | extracted op-amp, V2 |
| thd, searched code | ≤ -60 dB | -104.6 dB | ss_hot | extracted op-amp, V2 |
| thd_stretch, tt only | ≤ -70 dB | -113.6 dB | tt | extracted op-amp, V2 |
| pm_oa1_dm_000 / _111 | ≥ 55° | 68.1° / 62.4° | ff_cold | extracted op-amp, V2 |
| pm_oa1_cm_000 / _111 | ≥ 55° | 101.4° / 102.2° | ss_hot | extracted op-amp, V2 |
| pm_oa2_dm_000 / _111 | ≥ 55° | 62.4° / 58.2° | ff_cold | extracted op-amp, V2 |
| pm_oa2_cm_000 / _111 | ≥ 55° | 95.2° / 98.7° | ss_hot | extracted op-amp, V2 |
| startup, after a 0 V supply ramp | ≤ 20 µs | 0.54 µs | ss_cold | extracted op-amp, V2 |
| offset, \|mean\| + 3σ of 30 seeds | ≤ 20 mV | 10.0 mV | ss_hot | extracted op-amp, V2 |
| supply, 1.8 V and 27 °C | ≤ 2.6 mA | 2.47 mA | ff_cold | extracted op-amp, V2 |
| noise, 1 kHz to 10 MHz, tt only, from .noise | ≤ 150 µVrms | 84.4 µVrms | tt | extracted op-amp, V2 |
| model_f3db, model against transistors over the eight codes | ≤ 3% | 1.56% | ff_cold | model and extracted op-amp, M2 |
| flow_violations, routing and antenna | 0 | 0 | no corner | flow, F1 |
| flow_period | ≤ 20 ns | 20 ns | no corner | flow, F1 |
| flow_derate, early and late | ≥ 5% | 5% | no corner | flow, F1 |
| setup_slow / setup_fast | ≥ 0 ns | 8.059 / 9.370 ns | ss_100C_1v60 / ff_n40C_1v95 | flow, F1 |
| hold_slow / hold_fast | ≥ 0 ns | 0.254 / 0.124 ns | ss_100C_1v60 / ff_n40C_1v95 | flow, F1 |
| logic_bench, failed checks of the search bench around the model | 0 | 0 of 671 | tt | model and RTL, L1 |
| logic_reset, outputs X or Z after reset | 0 | 0 of 2307 | tt | RTL, L1 |

The project holds some figures of its own, listed in the next table.

| Row | Limit | Worst | Corner | Source |
|-----|-------|-------|--------|--------|
| cm_error, output common mode of both op-amps against VDD/2 | ≤ 25 mV | 3.4 mV | ss_cold | extracted op-amp, V2 |
| gm_oa1_dm_000 / _111, gain margin | ≥ 10 dB | 16.2 / 16.3 dB | ss_cold | extracted op-amp, V2 |
| gm_oa1_cm_000 / _111 | ≥ 10 dB | 21.9 / 21.3 dB | ss_hot | extracted op-amp, V2 |
| gm_oa2_dm_000 / _111 | ≥ 10 dB | 12.7 / 12.5 dB | ss_cold | extracted op-amp, V2 |
| gm_oa2_cm_000 / _111 | ≥ 10 dB | 21.6 / 21.2 dB | ss_hot | extracted op-amp, V2 |
| reach_111, corner at code 111 | ≤ 1.707 MHz | 1.654 MHz | ff_cold | extracted op-amp, V2 |
| reach_000, corner at code 000 | ≥ 1.483 MHz | 1.990 MHz | ss_hot | extracted op-amp, V2 |
| bank_ratio_low / _high, R2/R over the eight codes | 0.7071 ±0.5% | 0.7060 / 0.7080 | ss_hot / ff_cold | schematic, V2 |
| startup_latched, start from the latched state | ≤ 20 µs | 1.41 µs | ss_cold | extracted op-amp, V2 |
| trim_mode_diff, test-mode against normal-mode corner | ≤ 0.1% | 0.099% | ss_hot | extracted op-amp, V2 |
| trim_reload, code after reset and reload | 1 | 1 | all | extracted op-amp, V2 |
| logic_smoke, failed checks of the logic smoke bench | 0 | 0 of 36 | no corner | RTL, V2 |
| ol_gain, op-amp alone into 10 pF and 10 kΩ (signoff/opamp.toml) | ≥ 55 dB | 61.2 dB | ss_hot | extracted, V2 |
| model_code_match, search code from model and transistor corners | 1 | 1 | all | model, M2 |
| model_step_min / _max, corner step of one count in the model | ≥ 5% / ≤ 22% | 8.43% / 17.49% | ss_cold / ff_cold | model, M2 |

The search lands at code 100 at tt, 010 at ss_cold and ss_hot and 111 at
ff_cold. The response at codes 000, 100 and 111 is plotted in
doc/figures/ac_response.png (made by `make plots` from the same sweeps).
The noise is an estimate from .noise, because ngspice has no periodic noise
analysis. Both planted faults are caught: the damping-bank unit drawn at the
loop unit's length by bank_ratio_high, and the input-pair row with its gates
exchanged by LVS.

### 4.2 Model against the transistors

The model (model/filter_model.sv) is the Tow-Thomas loop in its
differential half circuit. Each op-amp has a finite DC gain, a dominant pole
set by its GBW, a second pole, an input offset and a cubic output term, and
each virtual ground carries its bank, wire and op-amp input capacitance. It
steps on a 25 ps grid in Icarus, and model/corner_meter.sv takes its corner
from the Fourier sum of its impulse response. The model bench takes every
parameter from block simulations at its corner, never from the filter's own
response: the op-amps in open loop into their loads in the filter (gain and
phase at 1.6 MHz fit the two poles), an inverting amplifier of gain -1 for
HD3, each bank's resistance and virtual-ground capacitance at the eight
codes, the integrating MIM and the estimated wire loads of spice/network.sp.

The next table gives the corners of run M2 (`make model` at the four
corners on commit ccc8415, extracted op-amp).

| Code | tt model / transistors | ss_cold | ss_hot | ff_cold |
|------|------------------------|---------|--------|---------|
| 000 | 2.6773 / 2.6777 MHz | 2.1287 / 2.1291 | 1.9886 / 1.9898 | 3.6271 / 3.6269 |
| 100 | 1.5780 / 1.5907 MHz | 1.2676 / 1.2776 | 1.1757 / 1.1848 | 2.1329 / 2.1499 |
| 111 | 1.2059 / 1.2249 MHz | 0.9721 / 0.9869 | 0.9000 / 0.9129 | 1.6289 / 1.6547 |

The model reads low by about 0.2% per count at every corner, from 0.0% at
code 000 to 1.4 to 1.6% at code 111. The trend follows the bank resistance
and not the op-amp corner, which points to the banks' distributed
capacitance, held in the model only as a shunt at the virtual-ground end.
This was not tested further. The search rule picks the same code from both
tables at every corner (100, 010, 010 and 111). doc/figures/model_error.png
plots the error at every code and corner, and doc/figures/response_codes.png
the transistor response at the eight codes at tt (both by doc/plot_model.py
from run M2).

The logic bench (tests/logic/trim_search_bench.sv) runs trim_search on
the model at the block parameters of its corner and over 200 draws spread
by the PDK's R and C process spread and mismatch, and drives every sequence
of section 3.2: reset in a search, leaving and re-entering test mode, a held
strobe, both strobes together, strobes at the two-clock minimum, out_of_range
at both ends with parameters outside the reach, and code_load outside test
mode at minimum timing. Run L1 gave a model trim yield of 100% over the 200
draws. Run Y1 (`make yield`, 1000 draws of the same bench at tt) also gave
100%: 968 dies land at code 100, 21 at 011 and 11 at 101, from an untrimmed
code-100 corner of 1.579 MHz mean and 4.58% σ. doc/figures/yield.png
(doc/plot_yield.py) shows the landed corners. The PDK's R and C corner files
sit at about four process σ, so out_of_range is reached only by the scaled
dies of the sequence tests.

### 4.3 Crossing corners

The short benches were run once at eight crossings, every one at 1.62 V:
ss and sf at 125 °C with low R and C, ss at -40 °C with low R and C, ff at
125 °C and -40 °C with high R and C, fs at 125 °C with low and at -40 °C with
high R and C, and sf at -40 °C with high R and C. Run X1 is `make crossings`
on the final circuit (op-amp extracted). Every row of the specification and
every own row was met there except trim_mode_diff, listed in the next table
with the other worst figures.

| Figure | Limit | Worst at a crossing | Crossing |
|--------|-------|---------------------|----------|
| trim_f3db | 1.44 to 1.76 MHz | 1.4581 / 1.6848 MHz | ff_hot_rchigh / ss_hot_rclow |
| trim_mode_diff | ≤ 0.1% | 0.119% (missed, pending) | fs_hot_rclow |
| trim_mode_diff, other misses | ≤ 0.1% | 0.118% / 0.108% | ss_hot_rclow / sf_hot_rclow |
| thd, searched code | ≤ -60 dB | -95.8 dB | fs_hot_rclow |
| peak_000 | ≤ 0.5 dB | 0.256 dB | ss_hot_rclow |
| code 111 / code 000 corner | ≤ 1.707 / ≥ 1.483 MHz | 1.6745 / 1.9579 MHz | ss_cold_rclow / ff_hot_rchigh |
| cm_error | ≤ 25 mV | 6.2 mV | ff_hot_rchigh |
| startup / startup_latched | ≤ 20 µs | 0.58 / 1.31 µs | sf_cold_rchigh / fs_cold_rchigh |
| bank ratio | 0.7071 ±0.5% | 0.7060 / 0.7080 | ff_hot_rchigh / ss_cold_rclow |

The first cut failed at three of these crossings, as the next table shows.
Run X0 is the same benches on the first cut's circuit with the probes moved
into the bench (schematic). Run X1 is the final circuit. Each failing case is
kept as a corner of signoff/crossings.toml, which CI runs with the op-amp
extracted, together with ss_cold_rclow (code 111 past the reach with the
first string banks) and sf_hot_rclow (trim_mode_diff).

| Figure | Crossing | Run X0 | Run X1 |
|--------|----------|--------|--------|
| output common mode error | fs_hot_rclow | 108.2 mV | 6.2 mV |
| output common mode error | ff_hot_rchigh | 68.0 mV | 6.2 mV |
| startup | fs_hot_rclow | no start (1000 µs) | 0.17 µs |
| pm_oa2_cm_000 / _111 | ss_hot_rclow | 54.6° / 53.9° | 82.7° / 85.1° |
| pm_oa1_cm_000 / _111 | ss_hot_rclow | 62.9° / 59.0° | 89.3° / 89.3° |

### 4.4 Offset over 300 seeds

Run M1 is `make offset300` (300 fixed seeds, op-amp extracted). The output
offset has a mean of 0.17 mV and σ of 2.46 mV at tt, so |mean| + 3σ is
7.56 mV. At ss_cold the mean is 0.18 mV and σ 2.55 mV, which gives 7.82 mV.
The 30-seed row in CI reads 10.0 mV at worst (ss_hot).

### 4.5 Distortion against amplitude

THD at 100 kHz and ss_cold is listed in the next table. Run T0 is the trim
bench's THD deck on the first cut's circuit at its searched code 011, and
run T1 the same deck of run V2 at its searched code 010, each rerun by hand
with the source scaled to the listed amplitude.

| Output | T0, binary banks | T1, string banks |
|--------|------------------|------------------|
| 1.0 Vppd | -73.5 dB | -107.2 dB |
| 1.5 Vppd | -73.0 dB | -103.8 dB |
| 2.0 Vppd | -69.7 dB | -94.1 dB |

### 4.6 Held-code drift

Run DR1 (`make drift`, commit fb49e75, extracted op-amp) trims at 27 °C and
1.8 V with the whole tester search, holds the code and measures the
normal-mode corner at the other conditions. The next table gives the drift
from the corner at the trim condition.

| Corner, passives | Code | 27 °C, 1.8 V | -40 °C | 125 °C | 1.62 V | 1.98 V |
|------------------|------|--------------|--------|--------|--------|--------|
| tt, nominal | 100 | 1.5906 MHz | +2.47% | -5.35% | -0.05% | -0.01% |
| ss, R and C high | 010 | 1.5671 MHz | +2.39% | -5.27% | -0.25% | +0.06% |
| ff, R and C low | 110 | 1.7489 MHz | +2.48% | -5.42% | +0.04% | -0.05% |

The drift comes from the temperature coefficient of res_high_po. At ff the
search stops at the first code inside the window, near its upper edge, so
the held corner reaches 1.792 MHz at -40 °C. Drift is not a row of the
specification. doc/figures/drift.png plots the table (doc/plot_drift.py).

### 4.7 Tester that holds its strobe

Run H1 (`make holding`, commit fb49e75) trims at ff_cold with a tester that
leaves too_high high when the next step needs it again. The first strobe
steps the code from 100 (2.151 MHz) to 101 (1.955 MHz). No further rising
edge reaches the logic, so the code stays at 101 with done clear until the
tester's limit of nine strobes, and the filter ends outside the window. This
is the specified behaviour of a held strobe, and it fails the trim, so the
tester must release each strobe before its next measurement (section 3.2).

### 4.8 Runs

Run V3 is `bash .ci/run` on a clean clone of commit 8da509e with an empty
HOME on 2026-12-24, 8 cores, in which `make test` took 1855 s. It gave every
figure of run V2 to the printed digits, the model, logic and flow figures
of runs M2, L1 and F1, and caught all three faults of signoff/vantune.toml
(SIGNOFF PASS). Run V2 is the same command on the op-amp's last circuit
change, in which `make test` took 1382 s. A `signoff run` on the same netlists before the
last documentation commit gave the same figures to every digit. Runs X1 and M1 were made on the same netlists. Run M2 is the model bench at the
four corners (`signoff sim`, working tree of commit ccc8415). Run L1 is the
logic bench at tt (`signoff sim`, commit 88b9a4a), and run Y1 its 1000-draw
form on the same tree. Run F1 is the
flow bench on commit 7ed85a0, three times from clean folders with the same
figures. Runs DR1 and H1 ran together on commit fb49e75 with three ngspice
processes. Run X0
and run R10 (the stb bench at the four corners, which gave the 32 phase
margins of run S1 to within 0.001°) were made on the commit that moved the
probes into the bench, whose circuit is the first cut's.

## 5 Op-amp layout

The first op-amp is drawn by layout/opamp.tcl, a Magic script that calls the
PDK's device procedures and places, wires and labels every device itself.
`make layout` writes build/layout/opamp.gds, and signoff/opamp.toml checks
it: zero DRC errors in Magic and KLayout, an LVS match in netgen, and the row
ol_gain on the extracted netlist at the four corners. The layout is plotted
in doc/figures/opamp_layout.png (`make layout-plot`).

| Item | Value |
|------|-------|
| Size | 306.6 × 191.5 µm (58,725 µm² by signoff) |
| Extracted wiring capacitance | 2,288 fF |
| Input pair and first-stage loads | two rows each, ABBA over BAAB, a shorted dummy at each end of every row |
| Miller branches, output stages, sinks | mirrored about the centre line |
| Taps | a strip below and above every transistor row, one vss |

Into 10 pF and 10 kΩ per side alone, the extracted op-amp has 61.2 to
63.4 dB of DC gain and a unity-gain frequency of 37.6 to 60.9 MHz over the
four corners. Its loop margins are judged in the filter by the stb bench.

## 6 Commands

The main job runs the tester's search on the whole circuit at one corner
(tt by default) and prints the searched and reloaded codes as three bits
(100), the test-mode and normal-mode corners, the flags and THD. An unknown
corner name fails at once with the list of known ones.

```
make trim                   # tt
make trim CORNER=ss_cold    # tt, ss_cold, ss_hot or ff_cold
```

The tests build the co-simulation image and the op-amp layout, synthesise
the logic, run the Python tests and `signoff run` on every configuration in
signoff/, then print the pending list.

```
make test
make model CORNER=ss_cold   # model against the transistors at one corner
make flow                   # stock OpenROAD flow on trim_search
```

The runs below are too long for CI. Their results are recorded in
section 4.

```
make crossings              # every short bench at the eight crossings
make offset300              # offset bench, 300 seeds at tt and ss_cold
make drift                  # held-code drift at tt, ss and ff
make holding                # trim at ff_cold with a strobe-holding tester
make yield                  # model search over 1000 draws, doc/figures/yield.png
make layout-plot            # doc/figures/opamp_layout.png, KLayout's Python
make plots RUN="run V3"     # the figures of doc/figures but the layout, installs matplotlib
```

## 7 Tools

The project needs the commands below, which come with the machine image.

| Tool | Use |
|------|-----|
| signoff | sign-off of every row; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 with XSPICE d_cosim | every bench; the trim bench runs the logic through Icarus inside ngspice |
| Icarus Verilog 13 | logic smoke bench and the co-simulation image |
| Yosys with read_slang | synthesis check on sky130_fd_sc_hd |
| Magic, Netgen, KLayout | op-amp layout, its DRC, extraction and LVS |
| sky130A PDK in $PDK_ROOT | device models, device procedures and the standard-cell netlists |
| Python 3.11, numpy, pytest | the vantune extractors and their tests |
| OpenROAD-flow-scripts in $FLOW_HOME, platform sky130hd | the flow bench on trim_search |

`.ci/run` installs the Python packages and make, and stops if a tool of the
image is missing.

## 8 Open items

signoff/pending lists what is not met. Every row of the specification is
built. One own row is met at the four corners but missed at three
crossings: trim_mode_diff reads 0.108% to 0.119% at ss, sf and fs at 125 °C
with low R and C (section 4.3), against 0.1%, after three recorded attempts.
signoff/crossings.toml ends SIGNOFF OPEN on it.

The datasheet has six figures of the filter and its layout. The search trace at ss_cold
and ff_cold, the THD spectrum at the worst corner and the loop gain of the
first op-amp's differential loop are not plotted yet.

The bank is a tapped string with one closed gate, in place of the binary
bank with one bypass gate per bit that the specification describes, because
no order of binary parts keeps every closed gate at the virtual ground. The
change has had no review by a reader without a part in it.

## 9 Layout of the repository

| Folder | Contents |
|--------|----------|
| spice/ | one hand-written subcircuit per block, the passive network and the filter top |
| layout/ | the Magic script of the op-amp |
| rtl/ | trim_search and its co-simulation wrapper |
| model/ | the real-number model of the filter and its corner meter |
| flow/ | the stock-flow settings, constraints and timing script of trim_search |
| benches/ | ngspice decks, the trim command bench, the fixture and the post scripts |
| vantune/ | corner, THD, phase-margin and gain-margin extractors |
| tests/ | Python tests, the logic smoke bench, cases and planted faults |
| signoff/ | sign-off configurations, locked limits and the pending list |
| sweeps/ | the configurations of the crossing, drift and holding-tester runs outside CI |
| doc/ | design review, design failures, figures and their generators |
