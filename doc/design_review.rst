Design review
=============

The plan was reviewed before design by reviewers who had only the specification, the plan
and the limits, working concrete cases by hand and with small numerical models of the plan's
equations. A second reading of the plan added R9. The table keeps each finding, its failing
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
     - ``stage_one_settle`` at every corner: 0.0014 to 0.0167 mV against 0.5 mV.
       The crossing run at slow_hot with a 48/52 clock is not run yet.
   * - R3 exchange gain against uncancelled errors
     - At typical, 75 dB of gain and 0.1 mV of settling error leave an exchange improvement of only
       8.3 to 11 dB against the 10 dB row.
     - Breaks the exchange-improvement row
     - At typical, 1/(A beta) plus the settling fraction is held under 4e-4, so 80 dB of gain and
       0.05 mV of settling at typical.
     - ``stage_one_ac`` gives 81.0 dB of gain at tt. The model's exchange row is not built yet.
   * - R4 headroom at mid-rail
     - At slow_cold and 1.14 V a transmission gate at 0.6 V has about 0.54 V of drive on each half,
       and an amplifier input pair at 0.6 V has no tail headroom.
     - Risk at slow_cold
     - Top plates and amplifier inputs sit at vcmi = 0.3 V through NMOS switches with PMOS input
       pairs; d = 0 puts one DAC unit on each reference, so no DAC switch passes vcm; mid-rail gates
       are sized at slow_cold.
     - ``stage_one_settle`` at slow_cold, and the on-resistance print of the block bench
       ``stage_one_switches`` (2.49 kohm worst at slow_cold). The crossing runs are not run yet.
   * - R5 comparator input select and mdac reset
     - Stage one's comparators must decide d1 on the S/H and d3 on stage two; with one input pair
       one of them decides on the wrong signal, and at +0.5 V a wrong d1 drives residue 1 to three
       times its range. The reset had no port.
     - Breaks every whole-converter row
     - Stage one's comparators sample the same selected input as its mdac, and the mdac has a reset
       input used in ph1 of c0 and c5.
     - Not covered yet: ``adc_dc`` and ``adc_ten`` exercise it, but neither completes a run yet
       (design notes, timestep collapse).
   * - R6 enable timing
     - At the c0 to c1 edge the input select moved on the rising edge while ph2 and ph2e were still
       on, so stage one could switch inputs before its top plates opened.
     - Risk to every whole-converter row
     - Every enable changes on the clock edge that opens the gap before the phase it gates, and
       must settle within that gap. The S/H's hold is also interlocked with its track in kit cells.
     - Not covered yet: ``adc_dc`` and ``adc_ten`` print ``enable_margin_ns``, the least distance of
       any enable edge from the phase it gates (negative when an edge falls inside that phase), but
       neither completes a run yet. The measurement itself is tested in ``tests/test_codes.py``.
   * - R7 operating point of the AC benches
     - In the amplify state the summing nodes and the CMFB sense node see only capacitors, gates and
       open switches, so the AC operating point is set by leakage and the margins read there are
       not those of the loop.
     - The AC rows could not be produced
     - Those nodes are biased through DC-only paths at the values that a transient reaches at the
       end of an amplify phase, and the deck prints the difference. The stage and S/H cells bring
       the summing and CMFB sense nodes out as port pairs that the top level joins, so the loop can
       be broken there.
     - ``stage_one_ac`` at every corner (``op_shift_mv`` 0.22 to 0.42 mV) and ``loops_ac`` at every
       corner (``op_shift_mv`` 0.22 to 0.66 mV).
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
     - Not covered yet: the logic flow is not built. The rule stands in its pending row.
