Design review
=============

The plan was reviewed before design by reviewers who had only the specification, the plan
and the limits, working concrete cases by hand and with small numerical models of the plan's
equations. A second reading of the plan added R9. A review after the first transistor-level
landing, which read the cells and benches and traced the whole-converter stop in a build of
ngspice with its step tracing on, added R10 to R14. A review after the third landing, which
extracted the drawn stage one again and reran benches and the flow at corners inside the
specification's range, added R15 to R23; R19 to R21 are not in the table yet. The table keeps
each finding, its failing
case, its severity, the fix and what covers it now. "Not covered yet" means that no run of this
project exercises the case today.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 25 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1 final-decision levels
     - With ideal stages an input of +0.3 V gives residue 8 = -0.4 Vref and code 818 instead of
       819; codes are not monotonic near mid-scale, and the arithmetic alone uses about 1 LSB of
       the 2 LSB ten-input limit.
     - Breaks the stretch SNDR row, halves the linearity margin
     - The final decision is reconstructed at -3, -1, +1, +3 quarter-LSB, because with thresholds
       at +/-Vref/4 every later residue stays within +/-Vref/2 and the four final bins are even.
     - The back-end arithmetic tests (``tests/test_backend.py``): the +0.3 V case gives 819, a
       fine ramp is monotonic with no missing code between 1 and 1022, and every code lies within
       1 LSB of the ideal quantiser. The logic bench against the model and the model's SNDR row
       are not built yet.
   * - R2 two-pole settling
     - At slow_hot with 40 MHz GBW and beta 0.42, a loop at the row's 55 degree floor needs 100 to
       126 ns to settle to 0.5 mV, longer than the 88 ns window.
     - Breaks the settling rows at slow_hot
     - The stage loop is designed for 65 degrees or more at every corner (70 at slow_hot) with the
       second pole at least 2 beta GBW, and settling is computed from the two-pole response.
     - ``stage_one_ac`` and ``loops_ac`` at every corner, on stage one's extracted layout: stage
       one 74.0, 78.3, 75.0 and 69.4 degrees and stage two 71.2, 75.6, 72.4 and 66.4 degrees at tt,
       slow_cold, slow_hot and fast_hot, with 12 um Miller capacitors (design notes, loop margins).
       ``stage_one_settle`` at every corner. The crossing run at slow_hot with a 48/52 clock is not
       run.
   * - R3 exchange gain against uncancelled errors
     - At typical, 75 dB of gain and 0.1 mV of settling error leave an exchange improvement of only
       8.3 to 11 dB against the 10 dB row.
     - Breaks the exchange-improvement row
     - At typical, 1/(A beta) plus the settling fraction is held under 4e-4, so 80 dB of gain and
       0.05 mV of settling at typical.
     - ``stage_one_ac`` gives 81.7 dB of gain at tt on the extracted layout, and
       ``stage_one_settle`` 0.0018 and 0.0019 mV at tt. The model's exchange row is not built yet.
   * - R4 headroom at mid-rail
     - At slow_cold and 1.14 V a transmission gate at 0.6 V has about 0.54 V of drive on each half,
       and an amplifier input pair at 0.6 V has no tail headroom.
     - Risk at slow_cold
     - Top plates and amplifier inputs sit at vcmi = 0.3 V through NMOS switches with PMOS input
       pairs; d = 0 puts one DAC unit on each reference, so no DAC switch passes vcm; mid-rail gates
       are sized at slow_cold.
     - ``stage_one_settle`` at slow_cold, and the on-resistance print of the block bench
       ``stage_one_switches`` (2.49 kohm worst at slow_cold). The crossing runs of the block
       benches (design notes, crossings).
   * - R5 comparator input select and mdac reset
     - Stage one's comparators must decide d1 on the S/H and d3 on stage two; with one input pair
       one of them decides on the wrong signal, and at +0.5 V a wrong d1 drives residue 1 to three
       times its range. The reset had no port.
     - Breaks every whole-converter row
     - Stage one's comparators sample the same selected input as its mdac, and the mdac has a reset
       input used in ph1 of c0 and c5.
     - ``adc_dc`` and ``adc_ten``, which convert correctly (README).
   * - R6 enable timing
     - At the c0 to c1 edge the input select moved on the rising edge while ph2 and ph2e were still
       on, so stage one could switch inputs before its top plates opened.
     - Risk to every whole-converter row
     - Every enable changes on the clock edge that opens the gap before the phase it gates, and
       must settle within that gap. The S/H's hold is also interlocked with its track in kit cells.
     - ``adc_dc`` and ``adc_ten`` print ``enable_margin_ns``, the least distance of any enable edge
       after reset from the phase it gates (negative when an edge falls inside that phase); see R13
       for the figures. The measurement itself is tested in ``tests/test_codes.py``.
   * - R7 operating point of the AC benches
     - In the amplify state the summing nodes and the CMFB sense node see only capacitors, gates and
       open switches, so the AC operating point is set by leakage and the margins read there are
       not those of the loop.
     - The AC rows could not be produced
     - Those nodes are biased through DC-only paths at the values that a transient reaches at the
       end of an amplify phase, and the deck prints the difference. The stage and S/H cells bring
       the summing and CMFB sense nodes out as port pairs that the top level joins, so the loop can
       be broken there.
     - ``stage_one_ac`` at every corner (``op_shift_mv`` 0.45 to 0.77 mV on the extracted layout)
       and ``loops_ac`` at every corner (0.86 to 1.72 mV). The sweeps' operating point also needs
       nodesets at the transient's end state (``isavex/loop_ac.py``), DC paths on the tracking
       comparators' plates and a pull on the firing comparators'
       latches, and its robustness runs are in the design notes.
   * - R8 CI time
     - About 800 PSP devices give 145 to 280 CPU-minutes a landing before builds, layout checks and
       faults.
     - Risk to the 30-minute aim
     - A CPU budget for each bench, faults on short benches, long sweeps as make targets.
     - CI prints the CPU time of every bench run from ngspice's own count.
   * - R9 enables of the routed logic
     - Stage one's reset is on in ph1 of c0 and still high at c1's rising edge; it must clear within
       the few nanoseconds before ph1 rises. The converter benches co-simulate RTL with no clock
       tree, cell or wire delay, and an ordinary output delay of a fraction of the period gives
       positive slack to an enable that arrives 10 ns late.
     - Breaks every whole-converter row on silicon while every row passes
     - The flow must constrain each enable's clock-to-output delay to the shortest non-overlap gap
       at that corner less the gating delay, so that the slack rows cover it.
     - ``logic_flow``: each enable must reach its pin within the 3.69 ns gap at fast_hot less
       0.67 ns of gating (0.75 ns for sh_hold), at the slow and fast libraries with a 5% derate.
       Worst setup slack 1.977 ns (the sh_hold enable), hold 0.178 ns, in the CI run of fa61ac8.
   * - R10 time-step collapse
     - ``adc_dc`` at tt stopped with "timestep too small" at 1.40 us, and at 1.00, 0.31 and 0.40 us
       with the clock 7, 19 and 29 ps later. The stage-pair deck of ``stage_one_settle`` with
       trapezoidal integration stopped within 2 us in every run.
     - Blocks every whole-converter row
     - A bench-side source with a corner every 200 ps over the 16 ns after each clock edge and over
       the supply ramp keeps every step short while kit cells switch (design notes, timestep
       collapse). The IP is unchanged.
     - The robustness set (``make robustness``, design notes): the stage-pair reproducer 8 of 8,
       ``adc_dc`` at four clock offsets 4 of 4, and both pieces of ``adc_ten`` at every corner
       8 of 8.
   * - R11 CPU budget
     - 977 MOS devices at 133 to 240 CPU-s a simulated microsecond put ``adc_ten`` at four corners
       at 4 to 6 CPU-hours, and start-up and agreement repeated the same simulation.
     - CI over its 120-minute limit
     - Start-up comes from the ten-input run, which starts from a 1 us ramp and runs as two pieces
       at once. The code and valid buffers are gone, each deck covers only its own ramp with
       windows, the ceiling between windows is 1 ns, and the decks use KLU.
     - CI prints the CPU time of every bench. In the CI run of fa61ac8, with the model and logic
       benches added, ``adc_dc`` took 45 CPU-minutes and ``adc_ten`` 89 to 93 a corner in two
       pieces run at once, about 640 in all, against the plan's 20, 60 to 80 and 360, and the
       tests and sign-off took 85 minutes of wall time (README, CPU time). Wider edge-window
       spacing was measured but not taken (design notes, corner spacing of the edge windows). The
       budget stays open in the pending list.
   * - R12 comparator balance
     - With a zero residue stage one's mid comparator had 0.1 mV at its input and both latch nodes
       near mid-rail 1.2 ns into its decision.
     - Risk to every whole-converter row
     - The mid comparator's threshold sits at Vref/128 (3.9 mV), so a zero residue decides like any
       other input. The outer comparators see 125 mV at a zero residue.
     - ``adc_dc``'s mid-scale input, which gives a zero residue on every pass, and the first frames
       after reset in ``adc_dc`` and ``adc_ten``. Every ``adc_dc`` run gave code 512 for the 0 V
       input, and every ``adc_ten`` piece converted its first frame at every corner.
   * - R13 enable margin during the ramp
     - The only complete ``adc_dc`` run printed ``enable_margin_ns = -2.98`` from an edge at 59.8 ns,
       while the supply still ramped.
     - R6 could not be judged
     - Edges before reset is released are not counted.
     - ``tests/test_codes.py`` (an edge inside its phase before and after the release), and the
       whole-converter runs, which print 4.62 to 4.64 ns at tt, 6.95 ns at slow_cold, 8.27 ns at
       slow_hot and 3.41 ns at fast_hot.
   * - R14 common-mode start-up
     - At 300 ns, reset still asserted, the S/H's output common mode was 0.93 V and the stages'
       0.69 and 0.75 V against vcm = 0.6 V. The S/H refreshed its CMFB once a frame.
     - Risk to the start-up row
     - The S/H refreshes its CMFB every clock cycle on ph1 and ph2, reset included.
     - ``adc_ten.startup_cm_error_mv`` at every corner, 13.9, 18.2, 16.7 and 8.9 mV at tt,
       slow_cold, slow_hot and fast_hot against 20 mV. The largest error is now the stages', not
       the S/H's.
   * - R15 uncancelled gain factor of the drawn stage
     - The drawn stage one held 0.797 fF from gate_p to out_p against about 0.02 fF on the n
       side, a settled gain error of -0.211% common to both exchange states at tt, which exchange
       does not cancel.
     - Fails exchange improvement once the model sees it
     - Grounded risers and tracks shield the summing nodes from both outputs: 0.015 to 0.017 fF
       each, and -0.037% at tt in the CI run of 5435e9f (design notes, summing-node coupling and
       unequal sides).
     - ``stage_one_common_gain`` rows on the model's transfer bench, and the planted
       ``stage_one_shield_missing`` fault (+0.233% at tt).
   * - R16 unequal sides
     - cms couples 5.19 fF to out_p against 1.28 to out_n, gate_n 1.45 fF to ib against 0.05, and
       out_n crosses the p side to the output reset switch.
     - The CMFB senses the differential output; unequal loads and couplings
     - Both sides drawn alike, the output reset switch on the axis; no p/n pair differs by more
       than 0.5 fF.
     - The coupling report of ``make layout``.
   * - R17 model blind to the drawn stage
     - The model's ratios came from a schematic mdac and its loops from ideal-placed units, so
       the drawn stage's gain factor never reached sfdr or exchange improvement.
     - sfdr and exchange improvement judged on a circuit that is not the drawn one
     - Stage one's gain and DAC levels in both exchange states come from a transfer bench of the
       drawn stage at the corner (design notes, stage one's gain in the model).
     - ``tests/test_model.py`` and ``tests/test_static_gain.py``; the sfdr and exchange
       improvement rows.
   * - R18 input read after the sampling instant
     - The conversions read the input at the fall of track, after the S/H's early phase had
       sampled, when the input switches' kick was on the pins: -451.92 mV for the -450 mV source in
       ``adc_dc`` at tt. Given those readings the model converted 49 to 975 against the
       transistors' 51 to 972, 1.55 LSB rms.
     - Overstated the agreement and conversion errors by about 2 LSB
     - The input is read while the early phase is still above 90% of the supply (design notes,
       model against the transistors).
     - ``tests/test_codes.py`` (a wave whose kick follows the instant, and a run without the early
       phase). ``adc_dc`` at tt read -450.05, 0 and +300.04 mV, error 1 LSB, and ``adc_ten`` at tt
       gave 0.632 LSB rms of agreement (``signoff sim``, commit 259069d).
   * - R22 output common-mode offset
     - The amplifiers' outputs settled about 15 mV above vcm at tt, because the common-mode
       mirror's diode ran at a higher drain voltage than the top devices, 11% under ratio.
     - 0.4 mV of margin on the start-up row with mismatch
     - A cascode on each half of the diode holds its drain at the top devices' level (design
       notes, output common-mode offset).
     - ``adc_ten.startup_cm_error_mv``: 5.2 to 7.7 mV at the four corners (clean-clone CI run of
       5435e9f).
   * - R23 oversubscribed CI
     - ``make test`` ran both configurations at once with one job a core, and the command benches
       ran two to four simulations each, so 20 to 30 shared eight cores. ``adc_ten`` at tt counted
       2984 CPU-s against 590 alone, and the deck benches' figures were wall times.
     - CI five times dearer than its work; a two-core machine could not finish it
     - Every simulation that the project's benches start waits for a free core, counted over the
       machine, in order of priority; every run is on one thread. CPU comes from resource usage.
     - ``.ci/run`` prints the cores, the job count, the CPU time of ``make test`` and each bench's
       time labelled CPU or wall (``tests/test_cputime.py``).
   * - Residue memory
     - The first stage kept -0.8 of the previous residue: 5.72 mV at slow_hot from an opposite one.
     - Fails settling
     - A first-stage reset gate, and stage one's first stage at twice the current with a fixed
       top source.
     - ``stage_one_settle`` on the converter's own steps, at every corner.
   * - Settling bench sequence
     - The bench stepped from an opposite residue with no reset phase between, which the converter
       never does.
     - Reported false settling misses
     - The bench steps the stages as the sequencer does (design notes, settling bench sequence).
     - ``stage_one_settle``: 0.18 mV at slow_cold, the worst corner (clean-clone CI run of ca553c1).
