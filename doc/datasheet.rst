Isavex datasheet
================

Isavex is a 10-bit, 500 kS/s fully differential cyclic ADC for IHP SG13G2, built from sg13_lv
devices and 100 fF cap_cmim units on a 1.2 V supply. A bottom-plate flip-around sample-and-hold
holds each sample for two conversions. Two 1.5-bit stages pass the residue back and forth, eight
passes a conversion, and stage one makes a final 2-bit decision on the last residue. The second
conversion of every sample runs with the sampling and feedback capacitors of both stages
exchanged on every pass, and the back end adds the two corrected codes and keeps the upper ten
bits. Capacitor-ratio gain and DAC errors therefore cancel to first order, so the unit capacitors
can be small and unmatched beyond the kit's own 0.12% for one unit.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Pin
     - Direction
     - Function
   * - vinp, vinn
     - input
     - differential input, 1.0 V peak-to-peak full scale about vcm
   * - vrefp, vrefn
     - input
     - references, 0.85 V and 0.35 V (Vref = 0.5 V), each decoupled on chip by 4 pF of cap_cmim
   * - vcm
     - input
     - input and residue common mode, 0.6 V, decoupled by 2 pF
   * - vcmi
     - input
     - summing-node common mode, 0.3 V, decoupled by 2 pF
   * - ibias
     - input
     - 10 uA bias current into the pin
   * - clk
     - input
     - 5 MHz clock, 50% duty cycle
   * - rst_n
     - input
     - reset, active low
   * - exch_off
     - input
     - exchange disable for test, loaded into the exchange register at the start of each sample
   * - code[9:0]
     - output
     - output code, offset binary, updated with valid
   * - valid
     - output
     - high for one clock cycle when a new code is out
   * - vdd, vss
     - supply
     - 1.14 to 1.32 V, 0 to 85 C

The bench drives every analog input through 100 ohm and 1 nH, the clock through 50 ohm, and the
input through 500 ohm with 1 pF to ground. Each code and valid output is loaded by 5 fF.

Operation
---------

The 5 MHz clock gives two non-overlapping phases, ph1 while the clock is high and ph2 while it is
low, with early copies that fall about 1 ns ahead of them for bottom-plate sampling. One sample
takes ten cycles, c0 to c9. The sample-and-hold tracks from ph1 of c6 to the end of c9, which is
the sampling instant, and holds through c0 to c5. Stage one samples the held input in ph2 of c0
(conversion A) and again in ph2 of c5 (conversion B, exchanged). In between, stage one amplifies
in ph1 and samples stage two in ph2, and stage two does the opposite, so each conversion has
eight residue passes. Stage one's three comparators give the final decision on residue 8 at the
end of c4 and of c9.

Each pass decides d in {-1, 0, +1} against +/-Vref/4. In quarter-LSB units a conversion is the
sum of d_i 2^(11-i) over the eight passes plus -3, -1, +1 or +3 for the final decision, and the
output code is the upper ten bits of the 13-bit sum of both conversions, offset by 512 and
clamped to 0 to 1023. Codes 0 and 1023 are never produced, because the sum of two conversions
spans +/-4086 eighth-LSB. The redundancy tolerates comparator offsets up to 60 mV.

With ``exch_off`` high, both conversions of a sample use the normal capacitor roles and are summed
the same way. This mode exists for test and for measuring what exchange gains. It takes effect
from the next sample after the pin changes.

Timing
------

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Quantity
     - Value
     - Source
   * - clock frequency
     - 5 MHz
     -
   * - conversion rate
     - 500 kS/s
     -
   * - sampling instant to valid code
     - 2.2 us (11 clock cycles)
     - sequencer and back end
   * - reset release to first valid code
     - 3.15 us (release 51 ns after a clock edge)
     - ``adc_dc`` at tt, extracted stage one, CI run of fa61ac8
   * - non-overlap gap of the phases
     - 4.35 ns at tt, 3.69 ns at fast_hot
     - ``phases_timing`` block bench, schematic (README, block table; its run is not recorded)
   * - enable settling margin inside the gap
     - 4.6 ns at tt
     - ``adc_dc`` at tt, extracted stage one, CI run of fa61ac8

The code and valid outputs change on the rising clock edge that starts c1 of the following
sample, and the code is held until the next valid. Every enable of the logic changes on the clock
edge that opens the non-overlap gap before the phase it gates, and is gated with the phases inside
the blocks, so a late enable shortens that phase.

Figures
-------

Every row of the specification is listed with its limit, its value at each corner (or corner and
mismatch sample), its source and the run that made it. "Extracted" means that stage one is
simulated from its drawn layout with its extracted wiring capacitance, while the other blocks stay
schematic. Rows that are not met, or not built, stand in the project's pending list with their
reason.

.. include:: figures.rst

Model
-----

The Python model (``isavex/model.py``) follows the converter pass by pass. Stage two's passes
give residue = ((1 + Cs/Cf) x - d Vref Cs/Cf)(1 - e) / (1 + 1/(A beta)), where e is the settling
error, with Cs and Cf swapped in conversion B. Stage one's passes give residue = (G x - L(d))(1 - e),
with the gain G and the DAC levels L(-1), L(0) and L(+1) of the drawn stage in each exchange state,
so they hold its finite gain, its capacitors as drawn and its layout's couplings. A sample's
capacitor mismatch is added to them as a change of Cs/Cf. Comparator thresholds carry their
offsets, and kT/C and amplifier noise are drawn from a seeded generator. The back end's arithmetic
is the logic's. The model bench takes every parameter from block simulations at the same corner
and mismatch seed:

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Parameter
     - Block simulation
   * - G and L(d) of stage one
     - ``benches/stage_one_gain.sp`` on the drawn stage at the corner without mismatch: residues
       after 200 ns of amplify for +-450 and +-75 mV in each exchange state, the gain from the
       middle pair and each level from its own inputs
   * - Cs/Cf of each stage
     - AC charge of the two capacitor pairs of an ``mdac`` instance, each unit its own instance;
       for stage one only its change with the sample's mismatch
   * - A and beta of stage two
     - AC sweep of the stage loop (``ota`` with cc = 12, flip-around network, the next stage as load)
       at the corner without mismatch
   * - settling error of stage one
     - ``stage_one_settle`` on the drawn stage at the corner without mismatch, stepped as the
       sequencer steps it: of the first passes and passes inside a conversion, for both signs and
       both exchange states, the one furthest from its held residue, as a fraction of it
   * - settling error of stage two
     - e^(-t/tau) with tau = 1/(2 pi f_unity) of its loop sweep, the window 92 ns (88 ns at slow
       corners)
   * - comparator thresholds
     - five comparator instances on an 8 mV staircase, so an offset is known within one step
   * - noise
     - kT/C of the measured capacitors, and each amplifier's output noise from ``.noise``
       integrated from 100 Hz to 3 GHz, an estimate because ngspice has no periodic noise
       analysis

Stage one's settling error includes its slewing, but only as a gain error of the same size for
every residue, and the amplifier's memory of the previous residue only as far as the settling
bench's full-scale passes show it. Stage two's slewing, the S/H's own gain error
and noise, and the amplifiers' offsets are not in the model.
On the ten-input run at typical the model's codes lie within one code of the transistors' (0.316
LSB rms, CI run of ca553c1), with the input read at the sampling instant (design notes, model
against the transistors).

Logic
-----

The logic is synthesisable SystemVerilog: the sequencer, the back end and the co-simulation
wrapper. Its exchange register is loaded from ``exch_off`` at the start of every sample. The
logic's own bench checks every code of 300 samples, with decisions from the model, in Verilator,
and a reset test in Icarus counts output bits that are X or Z after reset. The kit's stock
OpenROAD flow places and routes it with the platform's slow and fast libraries and a 5% derate.
Each enable must reach its pin within the shortest non-overlap gap (3.69 ns at fast_hot) less the
delay of the kit cells that gate it inside the blocks (0.67 ns, 0.75 ns for sh_hold).

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Quantity
     - Value (``logic_flow``, CI run of fa61ac8)
   * - cells, without fill
     - 672
   * - cell area
     - 8716 um2
   * - power at 5 MHz
     - 45.9 uW at the fast library (1.32 V, -40 C), 30.4 uW at the slow one

The logic's power is a flow estimate and is not part of the supply power rows, which are
measured on the analog supply with the logic co-simulated.

Plots
-----

.. figure:: transfer.png

   Codes of the ten DC inputs against their best-fit line.

.. figure:: settling.png

   Stage one's residue against its held residue over the last 100 ns of the amplify phase, on the
   converter's own full-scale passes in the normal state, at slow_cold, the slowest corner.

.. figure:: loop.png

   Stage one's differential and common-mode loop gain and phase in the amplify phase.

.. figure:: spectrum.png

   The model's spectrum at typical with the block simulations' parameters.

.. figure:: stage_one_layout.png

   Stage one as drawn: the capacitor array, the switches, the three comparators and the amplifier.
