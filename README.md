# Vantune

Vantune is the anti-aliasing filter in front of the on-chip ADC of a SKY130
microcontroller. It is a second-order, fully differential active-RC
Butterworth low-pass with a 1.6 MHz corner, built as a Tow-Thomas loop of two
Miller op-amps. Every loop resistor is a 3-bit switched res_high_po bank, and
a production tester trims each die by stepping the code through a test mode
until the corner it reads on the analog test bus lies within 1.6 MHz ±10%.

This is a first cut. Every analog block is a transistor-level SPICE
subcircuit on the sky130A PDK and the search logic is SystemVerilog. Nothing
is drawn yet, so every figure below comes from the schematic.

## 1 Block diagram

```
            +----------- rfb, crossed (resistor_bank x2) <-------------------+
            |                                                                |
 inp/inn -[500 Ohm]-> rin -> opamp1 ---> rint -> opamp2 ---------------------+--> outp/outn
 (source)  (resistor_bank)   C1 9.97 pF  (resistor_bank)  C2 9.97 pF          |   ADC: switch
                             rq (damping_bank)                                |   and 2 pF/side
 ibias -> bias_tree -> ib1, ib2, vcm          code[2:0] -> switch_driver -> all eight banks
 test_mode -> test_mux: inp, inn, outp, outn -> 2 kOhm each -> atb[3:0]
 clk, rst_n, test_mode, too_high, too_low, code_in, code_load -> trim_search -> code, done, out_of_range
```

With R1 = R3 = R4 = R and R2 = 0.7071 R, the corner is 1/(2πRC) and Q is
R2/R. The code scales every bank together as R(code) = R (0.6 + 0.1 code),
so the code moves the corner while Q and the passband gain hold.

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

All figures in the table below come from run S1, `signoff run
signoff/vantune.toml` inside `make test` on a clean clone, on the schematic
netlists with estimated wire loads (no layout is extracted yet). Each figure
is the worst over the four corners: tt (1.8 V, 27 °C), ss_cold (1.62 V,
-40 °C, R and C high), ss_hot (1.62 V, 125 °C, R and C high) and ff_cold
(1.98 V, -40 °C, R and C low).

| Row | Limit | Worst | Corner | Source |
|-----|-------|-------|--------|--------|
| trim_f3db, corner after the search | 1.44 to 1.76 MHz | 1.4693 MHz | ss_cold | schematic, S1 |
| trim_done | 1 | 1 | all | schematic, S1 |
| trim_in_range (out_of_range) | 0 | 0 | all | schematic, S1 |
| f3db_code100, tt only | 1.52 to 1.68 MHz | 1.6236 MHz | tt | schematic, S1 |
| peak_000 | ≤ 0.5 dB | 0.103 dB | ff_cold | schematic, S1 |
| peak_111 | ≤ 0.5 dB | 0.025 dB | ff_cold | schematic, S1 |
| thd, searched code | ≤ -60 dB | -72.8 dB | ss_cold | schematic, S1 |
| thd_stretch, tt only | ≤ -70 dB | -113.7 dB | tt | schematic, S1 |
| pm_oa1_dm_000 / _111 | ≥ 55° | 69.0° / 69.3° | ff_cold | schematic, S1 |
| pm_oa1_cm_000 / _111 | ≥ 55° | 79.9° / 79.3° | ff_cold | schematic, S1 |
| pm_oa2_dm_000 / _111 | ≥ 55° | 66.6° / 66.0° | ff_cold | schematic, S1 |
| pm_oa2_cm_000 / _111 | ≥ 55° | 75.8° / 76.5° | ff_cold | schematic, S1 |
| startup, after a 0 V supply ramp | ≤ 20 µs | 0.49 µs | ss_cold | schematic, S1 |
| offset, \|mean\| + 3σ of 30 seeds | ≤ 20 mV | 5.22 mV | ss_hot | schematic, S1 |
| supply, 1.8 V and 27 °C | ≤ 2.6 mA | 2.07 mA | ff_cold | schematic, S1 |
| noise, 1 kHz to 10 MHz, tt only, from .noise | ≤ 150 µVrms | 81.2 µVrms | tt | schematic, S1 |
| model_f3db | ≤ 3% | not built | | pending |
| logic and flow rows | | not built | | pending |

The project holds some figures of its own, listed in the next table.

| Row | Limit | Worst | Corner | Source |
|-----|-------|-------|--------|--------|
| bank_ratio_low / _high, R2/R over the eight codes | 0.7071 ±0.5% | 0.7059 / 0.7079 | ss_hot / ff_cold | schematic, S1 |
| startup_latched, start from the latched state | ≤ 20 µs | 0.77 µs | ss_cold | schematic, S1 |
| trim_mode_diff, test-mode against normal-mode corner | ≤ 0.1% | 0.087% | ss_hot | schematic, S1 |
| trim_reload, code after reset and reload | 1 | 1 | all | schematic, S1 |
| logic_smoke, failed checks of the logic smoke bench | 0 | 0 of 36 | no corner | RTL, S1 |

The search lands at code 100 at tt, 011 at ss_cold, 010 at ss_hot and 111
at ff_cold. The response at codes 000, 100 and 111 is plotted in
doc/figures/ac_response.png (run S1, made by `make plots RUN="run S1"`). The noise is an estimate from .noise, because ngspice has no
periodic noise analysis. The planted fault (a damping-bank unit drawn at the
loop unit's length) is caught by the bank rows.

Run S1 is `bash .ci/run` on a clean clone on 2026-12-24, 8 cores. It took
78 s in all, of which `make test` took 65 s and the sign-off benches 60 s.

## 5 Commands

The main job runs the tester's search on the whole circuit at one corner
(tt by default) and prints the searched and reloaded codes as three bits
(100), the test-mode and normal-mode corners, the flags and THD. An unknown corner name fails at once with the list of
known ones.

```
make trim                   # tt
make trim CORNER=ss_cold    # tt, ss_cold, ss_hot or ff_cold
```

The tests build the co-simulation image, synthesise the logic, run the logic
smoke bench, the Python tests, and `signoff run` on every configuration in
signoff/, then print the pending list.

```
make test
```

## 6 Tools

The project needs the commands below, which come with the machine image.

| Tool | Use |
|------|-----|
| signoff | sign-off of every row; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 with XSPICE d_cosim | every bench; the trim bench runs the logic through Icarus inside ngspice |
| Icarus Verilog 13 | logic smoke bench and the co-simulation image |
| Yosys with read_slang | synthesis check on sky130_fd_sc_hd |
| sky130A PDK in $PDK_ROOT | device models and the standard-cell netlists |
| Python 3.11, numpy, pytest | the vantune extractors and their tests |

`.ci/run` installs the Python packages and make, and stops if a tool of the
image is missing.

## 7 Open items

signoff/pending lists what is not built yet: the drawn and extracted first
op-amp, the real-number model and its bench, the logic bench around the
model, the OpenROAD flow, the three planted faults that come with those
parts, and the runs outside CI (held-code drift, 300-seed offset, crossing
corners and a holding tester). Every transistor row of the specification is
met on the schematic at all four corners. The rows that the specification
holds on the extracted core are judged on the schematic until the op-amp is
drawn.

## 8 Layout of the repository

| Folder | Contents |
|--------|----------|
| spice/ | one hand-written subcircuit per block, and the filter assembly |
| rtl/ | trim_search and its co-simulation wrapper |
| benches/ | ngspice decks, the trim command bench and their post scripts |
| vantune/ | corner, THD, phase-margin and gain-margin extractors |
| tests/ | Python tests, the logic smoke bench, cases and planted faults |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | design review and design failures |
