# Isavex

Isavex is a 10-bit, 500 kS/s fully differential cyclic ADC for IHP SG13G2 (sg13_lv devices,
cap_cmim capacitors, 1.2 V supply). It serves sensor and housekeeping channels of a mixed-signal
SoC in little area. Its linearity comes from small, mismatched 100 fF capacitors: every sample is
converted twice, the second time with the sampling and feedback capacitors of both stages
exchanged on every pass, and the back end adds the two codes, so capacitor-ratio gain and DAC
errors cancel to first order.

```
vinp/vinn --500R--> [sample_hold] --> [stage_one: mdac + ota + 3 comparators] --> [stage_two: mdac + ota + 2 comparators]
                                           ^  (input select: S/H or stage two)                       |
                                           +---------------------------------------------------------+
clk --> [phases] --> ph1, ph1e, ph2, ph2e        comparator decisions --> [logic: sequencer, back end] --> code[9:0], valid
ibias (10 uA) --> [bias] --> one cascoded sink per amplifier        logic enables --> kit-cell gating in each block
vrefp, vrefn, vcm, vcmi --> cap_cmim decoupling --> MDACs, comparators, CMFB, top plates
```

A sample is held by a bottom-plate flip-around sample-and-hold for ten clock cycles. Two 1.5-bit
stages pass the residue back and forth, eight passes a conversion, and stage one makes a final
2-bit decision on the last residue. The logic (SystemVerilog, co-simulated in ngspice through
d_cosim and Verilator) sequences the phases, corrects each conversion and sums the two.

## Results

RESULTS_TABLE

Every figure comes from the schematic (no block is drawn yet) and names the bench and corner of
the run that made it. Rows not met stand in `signoff/pending` with their reason.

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
| code0 to code9 | out | output code, offset binary, updated with valid |
| valid | out | high for one clock when a new code is out |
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
- Python 3.11 with numpy and pytest (`pip install ".[test]"`).

## Use

Two commands do all the set-up and the work:

```
make run     # builds the logic, then converts three DC inputs at typical and prints the codes
make test    # builds the logic, runs the Python tests, then signoff run signoff/isavex.toml
```

`.ci/run` installs what it needs and calls `make test`. While designing, one bench runs at one
corner with `signoff sim signoff/isavex.toml BENCH --corner tt`, and a block bench runs with
`python3 -m isavex.spice benches/blocks/NAME.sp --corner tt`.

## Layout of the repository

| folder | contents |
| --- | --- |
| cells | one SPICE subcircuit a block; `isavex.sp` is the analog top |
| rtl | sequencer, back end and the co-simulation wrapper |
| benches | sign-off decks; `blocks/` holds the block benches |
| isavex | gm/ID sweep, runner, measurements, back-end arithmetic |
| tests | Python tests; `faults/` holds planted faults |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | design review table, design notes |
