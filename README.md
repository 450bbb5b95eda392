# Isavex

Isavex is a 10-bit, 500 kS/s fully differential cyclic ADC for IHP SG13G2 (sg13_lv devices,
cap_cmim capacitors, 1.2 V supply). It serves sensor and housekeeping channels of a mixed-signal
SoC in little area. Its linearity comes from small, mismatched 100 fF capacitors: every sample is
converted twice, the second time with the sampling and feedback capacitors of both stages
exchanged on every pass, and the back end adds the two codes, so capacitor-ratio gain and DAC
errors cancel to first order.

```
vinp/vinn --500R--> [sample_hold] --> [stage_one: mdac + ota_split + 3 comparators] --> [stage_two: mdac + ota + 2 comparators]
                                           ^  (input select: S/H or stage two)                             |
                                           +---------------------------------------------------------------+
clk --> [phases] --> ph1, ph1e, ph2, ph2e        comparator decisions --> [logic: sequencer, back end] --> code[9:0], valid
ibias (10 uA) --> [bias] --> one cascoded sink per amplifier        logic enables --> kit-cell gating in each block
vrefp, vrefn, vcm, vcmi --> cap_cmim decoupling --> MDACs, comparators, CMFB, top plates
```

A sample is held by a bottom-plate flip-around sample-and-hold for ten clock cycles. Two 1.5-bit
stages pass the residue back and forth, eight passes a conversion, and stage one makes a final
2-bit decision on the last residue. The logic (SystemVerilog, co-simulated in ngspice through
d_cosim and Verilator) sequences the phases, corrects each conversion and sums the two.

The reference manual is `doc/datasheet.rst`: pins, operation, timing, and every figure of the
specification with its source and run.

## Results

### Specification rows

The whole converter converts at every corner with its logic co-simulated, and stage one is drawn:
its rows are judged on its extracted layout (capacitance only), which every bench simulates in
its place. Its transient runs need a bench-side source that holds ngspice's step short over each
clock edge (design notes, timestep collapse). Every loop meets its phase-margin row at every
corner. Stage two's loop, with 12 um Miller capacitors, also meets the plan's design target of 65
degrees for the stage loops (70 at slow_hot). Stage one's amplifier runs its first stage at
twice the current to settle within the amplify phase, and its loop keeps 60.6 degrees at fast_hot
and 69.2 at slow_hot, under that target. Stage one's settling on the converter's own full-scale
passes, the first pass of a conversion after an opposite residue and a reset phase and a pass
inside after a residue of the same sign, meets the 0.5 mV row at every corner, 0.18 mV at slow_cold
the worst (design notes, settling bench sequence).

Each figure names its source: "extracted" is stage one from its layout (in the whole-converter
and loop benches, the other blocks stay schematic), "schematic" has no drawn block. The figures
come from the clean-clone CI run of commit 3b52ca9, or from `signoff sim` where the table says so,
and the datasheet's table is written from that CI run. In that run both configurations gave
SIGNOFF PASS and every planted fault was caught; the stretch row's miss and the other open items
stand in the pending list (CPU time, below). Margins are
against the row's limit, and against the plan's design target where it has one. "Not built" rows
stand in `signoff/pending`.

| row | limit | figure (tt / slow_cold / slow_hot / fast_hot) | margin | source, bench |
| --- | --- | --- | --- | --- |
| conversion_typical | at most 4 LSB | 0 LSB at tt (codes 51, 511, 819 for -450.05, 0, +300.05 mV) | 4 LSB | extracted, adc_dc (CI run of 3b52ca9) |
| linearity_ten_inputs | at most 2 LSB | 0.375 / 0.372 / 0.454 / 0.364 LSB | 1.55 LSB | extracted, adc_ten (CI run of 3b52ca9) |
| supply_power | at most 400 uW | 240.7 uW at tt | 159.3 uW | extracted, adc_ten (CI run of 3b52ca9) |
| supply_power_stretch | at most 250 uW | 240.7 uW at tt | 9.3 uW (met) | extracted, adc_ten (CI run of 3b52ca9) |
| startup | at most 20 mV | 5.2 / 7.7 / 5.8 / 6.7 mV | 12.3 mV | extracted, adc_ten (CI run of 3b52ca9) |
| settling_normal | at most 0.5 mV | 0.0073 / 0.1815 / 0.0473 / 0.0075 mV | 0.32 mV; 0.043 mV under the 0.05 mV target at tt | extracted, stage_one_settle, the converter's full-scale passes (first pass after an opposite residue and a reset phase, pass inside after a residue of the same sign), worst of both passes and signs (CI run of 3b52ca9) |
| settling_exchanged | at most 0.5 mV | 0.0060 / 0.1125 / 0.0295 / 0.0076 mV | 0.39 mV | extracted, stage_one_settle (CI run of 3b52ca9) |
| open_loop_gain | at least 68 dB | 82.4 / 80.0 / 79.7 / 84.3 dB | 11.7 dB; 2.4 dB over the 80 dB target at tt | extracted, stage_one_ac (CI run of 3b52ca9) |
| phase_margin | at least 55 deg | 66.1 / 71.2 / 69.2 / 60.6 deg | 5.6 deg; 1.1 deg over the 65 deg target at tt, 4.4 deg under it at fast_hot and 0.8 deg under 70 at slow_hot | extracted, stage_one_ac (CI run of 3b52ca9) |
| cm_phase_margin | at least 45 deg | 50.7 / 55.4 / 54.5 / 47.5 deg | 2.5 deg | extracted, stage_one_ac (CI run of 3b52ca9) |
| stage_two_phase_margin | at least 55 deg | 70.1 / 74.9 / 71.5 / 65.5 deg | 10.5 deg; 0.5 deg over the 65 deg target (1.5 over 70 at slow_hot) | extracted load, loops_ac (CI run of 3b52ca9) |
| stage_two_cm_phase_margin | at least 45 deg | 65.0 / 69.0 / 67.5 / 61.3 deg | 16.3 deg | extracted load, loops_ac (CI run of 3b52ca9) |
| hold_phase_margin | at least 45 deg | 64.7 / 73.4 / 67.4 / 57.3 deg | 12.3 deg | extracted load, loops_ac (CI run of 3b52ca9) |
| hold_cm_phase_margin | at least 45 deg | 66.8 / 71.5 / 69.3 / 63.1 deg | 18.1 deg | extracted load, loops_ac (CI run of 3b52ca9) |
| settling_normal and settling_exchanged of the drawn block | at most 0.5 mV | 0.0073 / 0.0473 / 0.0075 / 0.0124 mV at tt / slow_hot / fast_hot / ff, 1.14 V, 85 C (exchanged 0.0060 / 0.0295 / 0.0076 / 0.0105) | 0.45 mV | extracted, stage_one_settle in `signoff/stage_one.toml` (CI run of 3b52ca9) |
| sfdr | at least 63 dB | worst of 4 mismatch samples: 81.2 / 84.3 / 79.3 / 81.7 dB (nominal 81.0 / 85.1 / 80.1 / 80.6) | 16.3 dB | model with stage one's gain, DAC levels and settling from the drawn stage, model (CI run of 3b52ca9) |
| exchange_improvement | at least 10 dB | 13.3 dB at tt (13.7 to 17.5 over 4 samples) | 3.3 dB | model with stage one's gain, DAC levels and settling error from the drawn stage (-0.037% and -15 ppm at tt), model (CI run of 3b52ca9) |
| sndr_stretch | at least 58 dB | 57.5 / 57.9 / 57.3 / 56.5 dB nominal | missed at every corner (stretch) | model with noise estimated from .noise and kT/C, model (CI run of 3b52ca9) |
| model_agreement | at most 1 LSB | 0.316 LSB at tt (model codes 51 to 972 against the transistors' 51 to 972, one code one apart) | 0.68 LSB | model against extracted adc_ten (CI run of 3b52ca9) |
| stage_one_common_gain (project row) | within 0.04 % | -0.037 % at tt | 0.003 % | extracted, transfer bench in model (CI run of 3b52ca9) |
| stage_one_common_gain_corners (project row) | within 0.05 % | -0.036 / -0.037 / -0.039 % at slow_cold / slow_hot / fast_hot | 0.011 % | extracted, transfer bench in model (CI run of 3b52ca9) |
| logic_bench | at most 0 failures | 0 of 300 codes (and every exchange enable) | met | logic in Verilator, logic_bench (CI run of fa61ac8) |
| logic_reset | at most 0 unknown outputs | 0 bits X or Z after reset | met | logic in Icarus, logic_bench (CI run of fa61ac8) |
| logic_setup_slack | at least 0 ns | 1.977 ns, worst of slow and fast with a 5% derate | 1.977 ns | routed logic, logic_flow (CI run of fa61ac8) |
| logic_hold_slack | at least 0 ns | 0.178 ns, worst of slow and fast with a 5% derate | 0.178 ns | routed logic, logic_flow (CI run of fa61ac8) |
| logic_route_violations | at most 0 | 0 | met | routed logic, logic_flow (CI run of fa61ac8) |

The loop benches take their sweeps about 40 to 90 mV from the converter's settled output common
mode (design notes, output common mode in the loop benches). That distance was measured before the
common-mode mirror was corrected and has not been measured again; `stage_one_ac` now ends its
transient with stage one's outputs 0.7, 7.8, 3.6 and -7.3 mV from vcm at the four corners.
The planted logic fault `tests/faults/stage_two_weight_short.patch` weights stage two's digits one
place too low, and the logic bench counted 287 failures of 300 on a patched copy. The routed
logic draws 45.9 uW in the flow's power report at the platform's fast library (30.4 uW at the
slow one), an estimate reported apart from the analog supply power.

The planted circuit fault `tests/faults/stage_two_compensation_dropped.patch` leaves out stage
two's compensation parameter, so it gets the cell's default 8.1 um Miller capacitor; on a patched
copy of d565114 `loops_ac` gave 44.3 degrees at fast_hot and 48.7 at tt (`signoff sim`, schematic
of stage two), under the 55 degree floor of `stage_two_phase_margin`, the row that the fault
reruns. `tests/test_faults.py` applies every planted patch to a copy of the files it touches.

### CPU time

`make test` runs the two configurations at once: `signoff/isavex.toml` with 60 jobs (the number of
cores plus eleven below six cores), and `signoff/stage_one.toml` with four, in a copy of the
sources outside the project (`make jobs` prints the counts). Every simulation and flow that the project's own benches
start waits for a free core (`isavex/cores.py`): it starts only when fewer simulators and flow
tools run on the machine than there are cores, and in order of priority, `adc_ten`'s two pieces of
each corner first, since they are the longest runs. The sign-off's own deck run (`adc_dc`, one
run) starts without waiting. With 60 jobs every run starts at once and waits for its core, and each
planted fault's runs, a third of the jobs, are enough for its four corners to run together. Every
run is on one thread, the logic flow included; a corner's settling bench and its model runs share one settling simulation, and the run that comes first
makes it and counts its CPU time. `.ci/run` prints the CPU time of `make test` from resource usage
and each bench's time, labelled CPU (a command bench's own count from resource usage) or wall
(ngspice's "Total analysis time", which is wall time in this build).

In the clean-clone CI run of commit 3b52ca9 on eight cores, `.ci/run` took 73.6 minutes and
`make test` 73.0 minutes of wall time and 533.8 CPU-minutes: within CI's 120 minutes, and far over
the plan's 30 minutes and 150 CPU-minutes. The converter's spec items took 3064 s and its four
planted faults 1269 s after them, and the drawn stage's spec items took 3094 s beside them. With
every core busy, `adc_ten` counted 2908 to 3095 CPU-s a corner and 4282 at tt, each count holding
the shared settling and transfer simulations that its model decks made, where they made them
(plan: 15 CPU-minutes), `adc_dc` 917 s of wall time (plan: 5 CPU-minutes), `stage_one_settle` 653
to 668 CPU-s a corner in the drawn stage's configuration (plan: 3), the model runs 44 to 68 CPU-s
without the shared simulations and 1247 to 1286 for the run of each corner that made them
(plan: 1), `stage_one_ac` 70 to 77 CPU-s a corner and `loops_ac` 184 to 248 (plan: 3 CPU-minutes,
180 s). The run of ca553c1, on the same code but for the comparator's plates and `loops_ac`'s
nodesets, took 113.5 minutes and 849 CPU-minutes of `make test`; the difference between the two
runs was not traced.
The CPU budgets stay open in `signoff/pending` (`cpu_budget`;
design notes, idle cores in CI).

### Blocks

From the block benches in `benches/blocks/` (schematic, `python3 -m isavex.spice`):

| block | figure | tt | slow_cold | slow_hot | fast_hot | bench |
| --- | --- | --- | --- | --- | --- | --- |
| ota (cc 9.8, beta 0.44, 460 fF a side) | DC gain | 81.5 dB | 79.2 dB | 78.9 dB | 81.7 dB | ota_ac |
| | loop phase margin | 75.8 deg | 80.7 deg | 77.4 deg | 70.8 deg | ota_ac |
| | CM loop phase margin | 68.2 deg | 72.7 deg | 71.4 deg | 63.9 deg | ota_ac |
| | supply current | 54.5 uA | 53.7 uA | 53.6 uA | 55.1 uA | ota_ac |
| | settling error 92 ns after a 0.5 V step | 0.002 mV | 0.002 mV | 0.003 mV | 0.0001 mV | ota_step |
| comparator | worst threshold error (th = -1, 0, +1) | 7.8 mV | 7.8 mV | 6.2 mV | 9.8 mV | comparator_threshold |
| | decision time, 1 mV overdrive | 0.84 ns | 1.71 ns | 1.42 ns | 0.51 ns | comparator_speed |
| | power | 0.79 uW | 0.60 uW | 0.66 uW | 1.41 uW | comparator_speed |
| phases | non-overlap gap | 4.35 ns | | | 3.69 ns | phases_timing |
| | early-phase lead | 1.39 ns | | | 0.85 ns | phases_timing |
| bias | sink error against the reference | +0.7 % | +0.5 % | +0.7 % | +1.7 % | bias_mirror |
| mdac | residue error, d = -1, 0, +1, both exchange states | under 0.1 mV | | | | mdac_residue |
| switches | worst on-resistance (sampling, reset, feedback gates) | | 2.49 kohm | | | stage_one_switches |

The comparator's thresholds and power and the bias figures were measured before the poly-resistor
lags and level shift in those cells were replaced (design notes, "Timestep collapse at clock
edges"); the comparator's decision time at slow_cold and the phase figures were measured after.
The OTA rows are those of the earlier 9.8 um Miller capacitor; the stages now use 12 um, whose
margins are in the table of specification rows. The OTA's settling figure is a DAC step with the
amplifier already settled and no reset, so it has no slewing from reset (stage one's own bench
has). The phase rows at slow_cold and slow_hot, and the
MDAC away from tt, were not run here. The mismatch samples and the crossing runs of the block
benches are recorded in the design notes ("Mismatch", "Crossings").

### Layout

Stage one is drawn (`layout/stage_one.py`, with its MDAC, OTA and comparators in scripts of their
own) and is judged as a drawn block by `signoff/stage_one.toml`: no DRC marker in the kit's
KLayout deck, an LVS match of 436 devices and 29 ports, and 2387 fF of extracted wiring
capacitance, on 143.2 x 170.5 um, and its settling row on the extracted netlist. Its extracted
netlist, capacitance only, replaces the schematic in every bench of `signoff/isavex.toml`. The
configuration first held the open-loop gain row on `stage_one_ac`; in the CI run of commit 05dfc46
that bench's tt run solved both sweeps' operating points by source stepping but failed the deck's
own checks on them (the DC-path and two-sweep agreement checks), and printed nothing, while the same deck passed at tt in
`signoff/isavex.toml` in the same run. The configuration's row was moved to the settling bench,
whose transient needs no operating point.

The kit's KLayout deck as installed does not flag the wide-line space of metal2 to metal5 (its rule
Mn.e: 0.24 um beside a line wider than 0.39 um over a run of more than 1.0 um): two 3.45 um metal5
boxes 0.21 um apart pass its metal table here. The comparators' threshold capacitor plates are
spaced by it (`WIDE_SPACE` in `layout/kit.py`). A scan of the drawn stage's metal2 to metal5 for
that rule, by a script run outside the project, finds no place that breaks it; CI does not check
the rule.

The summing nodes' pins and lines are shielded from both outputs, and the two sides are drawn
alike. `make layout` extracts the drawn stage and prints its coupling report: each summing node
couples 0.015 to 0.017 fF to each output, and no p/n pair of nets differs by more than 0.5 fF from
its mirror. The amplifier's mirror pairs are mirror images rather than interdigitated.

Stage one's amplifier is its own cell, `ota_split`: the `ota` of stage two and the S/H with twice
the first-stage current, 11 um Miller capacitors and 60 um zero resistors. Its common-mode mirror
stays at the one-unit size and controls 3 uA a side, and a fixed source from the reference gate
carries the rest of the top current, so the common-mode loop keeps its crossover (design notes,
full-scale step from reset).

Two layout faults are planted, each in a patched copy. `tests/faults/stage_one_gate_via_missing.patch`
leaves out the vias that join the amplifier's gate lines to their ports, and LVS fails on it.
`tests/faults/stage_one_shield_missing.patch` leaves out the grounded riser between gate_p and the
amplifier's outn pin, and the `stage_one_common_gain` row fails on it.

![stage one](doc/stage_one_layout.png)

## Pins

| pin | direction | function |
| --- | --- | --- |
| vinp, vinn | in | differential input, 1.0 V peak-to-peak about vcm |
| vrefp, vrefn | in | references, 0.85 V and 0.35 V (Vref = 0.5 V) |
| vcm | in | residue and input common mode, 0.6 V |
| vcmi | in | summing-node common mode, 0.3 V |
| ibias | in | 10 uA bias current into the pin |
| clk | in | 5 MHz clock, 50% duty cycle |
| rst_n | in | reset, active low |
| exch_off | in | register bit: 1 disables capacitor exchange (test only) |
| code0 to code9 | out | output code, offset binary, updated with valid, driven by the logic |
| valid | out | high for one clock when a new code is out, driven by the logic |
| vdd, vss | supply | 1.14 to 1.32 V |

A code appears 2.2 us after its sampling instant, at the rising clock edge that starts cycle c1
of the following sample.

## Tools

The project needs these tools on the machine, and its CI script checks for them:

- `signoff`, the project's sign-off command. Its last line is the verdict, and only
  `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is on the pending list.
- ngspice 45 with XSPICE and d_cosim, and its `vlnggen` script.
- Verilator 5.
- The IHP SG13G2 kit under `$PDK_ROOT` (`ihp-sg13g2`, with the ngspice models, the OSDI
  builds and the standard-cell SPICE netlists).
- Python 3.11 with numpy, gdstk and pytest (`pip install ".[test]"`).
- KLayout, whose Python runs the kit's PCells while the layout is drawn, and Magic and Netgen,
  which the sign-off uses for extraction and LVS.

## Use

Two commands do all the set-up and the work:

```
make run     # builds the logic, then runs adc_dc: three DC inputs through the converter at typical
make test    # builds the logic and the layout, runs the Python tests, then signoff run on
             # signoff/isavex.toml and signoff/stage_one.toml
```

`make test` runs the two configurations at once, and the project's benches start a simulation or
flow only while fewer tools run than there are cores (CPU time, above); `signoff sim` by hand keeps
to the same count. The sign-off's own runs start without asking, and a flow's next tool can start
after a simulation has taken the core that its last one left, so the count can pass the cores for
seconds: in the CI run of 4d7570c it read eleven tools once at the start, while the drawn stage's
DRC, LVS and extraction ran beside the first deck runs, and nine three times, of 547 samples. `.ci/run`
installs what it needs, calls `make test` and prints its CPU time. While designing, one bench runs
at one corner with `signoff sim signoff/isavex.toml BENCH --corner tt`, and a block bench runs with
`python3 -m isavex.spice benches/blocks/NAME.sp --corner tt`.

`make layout` draws stage one into `build/layout/stage_one.gds`, extracts it and prints the
coupling report (about 30 s), and
`make layout-png` redraws `doc/stage_one_layout.png` from it. `make mismatch` runs the 30
fixed-seed mismatch samples of the block benches and two samples of `adc_ten`, and
`make crossings` runs each block's shortest bench at the crossings of the specification's ranges;
both are outside `make test`, and their records are in the design notes.

`make logic-bench` runs the logic's own bench, and `make flow` runs the logic through the kit's
stock OpenROAD flow into `build/flow`, as the `logic_flow` bench does (about 6 minutes on one
thread).

`make robustness` runs the perturbed whole-converter runs that the simulation settings must pass
(design notes, robustness set). It takes several CPU-hours on eight cores and is not part of
`make test`. The edge-window sources of the long decks are written by `make edges`.

## Layout of the repository

| folder | contents |
| --- | --- |
| cells | one SPICE subcircuit a block; `isavex.sp` is the analog top |
| rtl | sequencer, back end and the co-simulation wrapper; `tb/` holds the logic's testbench and reset test |
| benches | sign-off decks, the converter and edge-window includes; `blocks/` holds the block benches, `model/` the model's block simulations |
| isavex | gm/ID sweep, runner, measurements, back-end arithmetic, the model and its block simulations, spectra, the logic bench and flow benches, edge windows, robustness set, mismatch summary, datasheet table and plots |
| layout | gdstk scripts of stage one and its blocks, the PCell runner |
| tests | Python tests; `faults/` holds planted faults |
| signoff | the sign-off configurations (the converter, and stage one as a drawn block), the locked limits and the pending list |
| doc | datasheet (its figure table written by `python3 -m isavex.datasheet` from a sign-off run, its plots by `python3 -m isavex.plots`), design review table, design notes, the layout picture (written by `make layout-png`) |
| flow | the OpenROAD flow's design configuration, constraints and report script for the logic |
