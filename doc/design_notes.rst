Design notes
============

Each entry is a failure met while designing, with its cause and the fix, or marked open where
the cause is not found yet. Figures are from the schematic unless an entry says otherwise.

Converter and benches
---------------------

Whole-converter operating point
   The first ``adc_dc`` run spent 140 s on the transient operating point and then stopped with
   "timestep too small". Cause: about 1400 devices with bistable latches and capacitor-only nodes
   give the DC solver no unique answer. Fix: the whole-converter decks ramp the supply from zero
   and start with ``uic``, as a chip powers up, so no operating point is solved.

Timestep collapse at clock edges
   Whole-converter runs stopped with "timestep too small" within a few nanoseconds of a clock edge,
   at a different edge from run to run, between 0.1 and 4.1 us into ``adc_dc`` at tt. The stop is
   deterministic but moves with any small change, such as the clock a few picoseconds later.

   Cause: a step is accepted while kit-cell outputs are still mid-transition (the CMFB switch
   drivers, an or2 inside the MDAC gating). The first Newton iterate of the next step, some 270 ps
   long, extrapolates the high gain of a gate at its threshold over the whole step and moves those
   nodes by about 200 V. The kit's PSP models through OSDI have no voltage limiting, so they return
   NaN there and every retry fails until the step is under the minimum. "Trouble with node vdd" and
   "cause unrecorded" are only the last symptom. The 55 mohm series resistance of cap_cmim makes the
   stops more frequent: the stage-pair deck ran with plain capacitors in its place.

   Fix: the benches hold the step short wherever the cells switch. A bench-side source
   (``benches/edges.inc``, written by ``isavex/edges.py``) has a corner every 200 ps over the 16 ns
   after each clock edge, and a second one (``edges_ramp_*.inc``) covers the deck's supply ramp.
   ngspice restarts with a tenth of the step after each corner, which keeps every step inside a
   window well under the corner spacing. 8 ns windows had stopped 8.5 ns after an edge at
   slow_cold, where the cells switch latest, and 16 ns windows ran at every corner. Between windows
   the ceiling is 1 ns. The sources are loaded only by their own resistors, and the IP's devices
   and capacitors are unchanged.

   Before the cause was known these were tried and did not cure it: gear or trapezoidal
   integration, backward Euler, ``xmu``, ``reltol=1e-4``, ``itl4``, ``cshunt``, ``rshunt``, gmin,
   ``chgtol``, ``trtol``, KLU, a larger pivot ratio, bridge delays, global step ceilings of 2 to
   0.2 ns, a 0.1 ohm supply, ideal decoupling and comparators replaced by resistors. Gear with
   ``reltol=3e-4`` ran every short window tried but stopped in both full-length runs. The robustness
   set that accepted the fix is recorded below.

Settling deck at fast_hot
   Once its long amplify phases were cut from 2 us to 500 ns, ``stage_one_settle`` stopped at
   0.40 us at fast_hot with gear and ``reltol=1e-4``, the settings that had run at every corner
   before. Cause: the collapse above, moved by the change. Fix: the deck includes the edge windows
   too.

Simulation time
   At first the converter had about 1400 PSP devices, each evaluation about 16 us here, so a 7.7 us
   run took well over 20 minutes. Cause: six delay cells in each of five comparators, a 15-cell delay
   line in the phase generator, a 1e-4 relative tolerance on every deck, and the bridges cutting
   ngspice's trtol to 1. Fix: the comparator and phase generator were redrawn with far fewer devices
   (see their entries), the long decks use the default tolerance with ``xtrtol=7``, and only the
   settling deck keeps ``reltol=1e-4``.

   The edge windows roughly double the time points of a run. With windows over the whole first
   1.1 us and a 0.5 ns ceiling elsewhere, ``adc_dc`` took 1986 to 2011 CPU-s at tt, against its
   budget of 20 CPU-minutes. Fix: each deck covers only its own supply ramp (the first 1.1 us of
   ``adc_dc`` had held more than a quarter of its time points), the ceiling between windows is
   1 ns, the decks use KLU (about 8%), and the eleven kit buffers on the code and valid outputs,
   which nothing analog reads, are gone, so the logic drives those pins directly. The separate
   start-up run is gone as well, since ``adc_ten`` now starts from the 1 us ramp and gives the
   start-up figure. The MDACs' reference-switch decoding (about 100 devices in each) is still kit
   nand2 and inverter pairs.

   With these settings ``adc_dc`` took 1807 to 1842 CPU-s at tt (four runs, ten to twelve runs on
   eight cores), still over its 20 CPU-minute budget. At that rate a single 22.7 us ten-input run
   would take about 90 minutes a corner, too close to CI's 120 minutes of wall time. Fix:
   ``adc_ten`` is a command bench (``isavex/ten.py``) that splits the run into two pieces, each on
   one thread. Piece a starts from the 1 us ramp, gives the start-up figure and converts the five lower
   inputs (12.7 us); piece b starts from a 100 ns ramp and converts the five upper ones (11.7 us).
   That is 15% more simulated time than one run, in a little over half the wall time when the
   two run at once. In the CI
   run on a clean clone (commit 25a4e87) ``adc_ten`` took 100 to 103 CPU-minutes a corner and the
   tests and sign-off 62 minutes of wall time. The CPU budgets are still missed (pending list).

Corner spacing of the edge windows
   With stage one extracted, ``adc_ten`` still took 103 to 107 CPU-minutes a corner in CI, over the
   plan's 60 to 80. In piece a at tt, 30% of its 80,393 time points fall in the 1.1 us supply-ramp
   window and 57% in the edge windows, where each corner restarts ngspice with a tenth of the step,
   so a quiet window still costs 22 points a nanosecond against about 1 between windows. The ramp
   points are cheap, though: piece b, with a 100 ns ramp, costs 50 ms a point against 42 for
   piece a, so the ramp holds about 9 of piece a's 56 CPU-minutes.

   Wider corner spacing was measured on the first 3.7 us of piece b at tt (one conversion), four
   runs at once on a loaded machine. Every run finished.

   .. list-table::
      :header-rows: 1
      :widths: 40 20 20 20

      * - Corners over the 16 ns after each edge
        - Time points
        - Newton iterations
        - CPU-s
      * - every 200 ps (the benches' setting)
        - 20,128
        - 56,786
        - 855
      * - every 300 ps
        - 16,417
        - 47,899
        - 697
      * - every 400 ps
        - 14,408
        - 43,443
        - 629
      * - every 200 ps up to 8 ns, then every 400 ps
        - 16,992
        - 50,578
        - 721

   After a corner the step grows from a tenth of the spacing by at most a factor of two, so the
   longest step in a window is about 0.4 times the spacing: 80 ps now, 120 ps at 300 ps and 160 ps
   at 400 ps. A global 0.2 ns ceiling did not cure the collapse, and the stops followed steps of
   about 270 ps, so the wider spacings sit close to steps known to fail. Neither was taken into the
   benches: a setting is accepted only after the perturbed full-length runs of the robustness set,
   about 450 CPU-minutes, and even 400 ps would save only about 26%, which leaves the total over
   the plan's 360 CPU-minutes. The remaining remedy named in the design review is to shed the
   MDACs' reference-switch decoding (about 200 devices), which changes the blocks and the drawn
   stage one. The budget stays open (pending list, ``cpu_budget``).

Time-outs under the CI load
   The sign-off's time-outs count wall time, and in CI both configurations run at once: 15 ngspice
   runs shared the eight cores at about 52% each. In a clean-clone run of commit 8f2b59b the
   settling runs had taken 6.5 of their 13 CPU-minutes after 15 minutes, so they would have passed
   their 30-minute time-out, and ``adc_dc`` (35 CPU-minutes) its 60. The run was stopped. Fix: the
   time-outs are about twice each run's CPU time at that share (``adc_dc`` 100 minutes,
   ``adc_ten`` 150, the settling benches 60, the loop benches 45, ``model`` 20, ``logic_flow``
   45). Only the time-outs changed, and CI's own 120-minute limit still bounds the whole run.

Oversubscribed cores
   The clean-clone CI runs up to commit b063c39 cost three to seventeen times their work. Cause:
   ``make test`` ran both sign-off configurations at once, each with one job a core, while
   ``adc_ten`` ran its two pieces beside two model decks and the model bench two decks, so 20 to
   30 simulations shared eight cores. ``adc_ten`` at tt counted 2984 CPU-s there against 590 alone,
   by the design review's runs. The deck benches' figures were ngspice's "Total analysis time",
   which is wall time in this build, so they also counted the wait. Fix: one sign-off job a core
   and every bench one simulation at a time, so that no more simulations run than there are cores
   (``make jobs`` prints the counts; how the cores are split now is under CI past its 120 minutes). A first
   version gave one job for every two cores and let the command benches run two simulations at
   once; in a clean-clone run the load stayed at four to six on eight cores, because most jobs
   were then single decks, and the run was stopped after 50 minutes. In the clean-clone run of
   commit 8ea6a5d, with one simulation a core, ``adc_ten`` still counted 2568 to 2658 CPU-s a corner
   against 537 alone, and the deck benches' wall times were four to five times those of runs
   alone: with every core busy this machine gives each run a fraction of a core's throughput, so
   the CPU budgets stay open (pending list, ``cpu_budget``). ``.ci/run`` prints the
   CPU time of ``make test`` from resource usage, and the bench table labels each figure as CPU
   (a command bench's own count) or wall (ngspice's). Run alone with ``signoff sim`` at tt on
   commit 259069d, ``adc_dc`` took 154 CPU-s and ``adc_ten`` 537 CPU-s with its model decks.

CI past its 120 minutes
   The landing CI of 84d7cd1 was stopped at 120 minutes in the converter's planted faults. Cause:
   up to fourteen simulations shared eight cores (one sign-off job a core, ``adc_ten``'s two
   pieces and at tt its model decks at once, the flow on two threads), on top of the work itself.
   With four to six simulations on the eight cores (``signoff sim`` of 84d7cd1), ``adc_ten`` at tt
   cost 3751 CPU-s (pieces of 31 and 29 CPU-minutes), ``adc_dc`` 1120, ``stage_one_settle`` 720 a
   corner, a model run 56 beside its corner's settling simulation and ``loops_ac`` 219; eight
   copies of ``loops_ac`` at once cost 1.35 times one alone. ``adc_dc`` of 8ea6a5d, before the
   reset gate, took 1049 CPU-s in the same conditions, so the gate costs about 7%, not the
   doubling that the loaded CI runs suggested. The settling deck spends most of its time steps in
   the edge windows after each clock edge, and the planted ``mdac_unit_undersized`` fault reruns
   the model at four corners, each waiting for its own settling simulation. Fix: every bench runs
   on one thread (the flow gives the same routed figures on one thread as on two: setup 1.977 ns,
   hold 0.1777 ns, no violations, 45.89 uW, 672 cells); ``make test`` runs the drawn stage's
   configuration on a quarter of the cores beside the converter's on the rest, in a copy of the
   sources outside the project because each plants its faults in copies of its own tree; the
   settling bench and the model runs of a corner share one settling simulation
   (``blocks.shared_run``); ``adc_ten`` runs its second piece and model decks on a spare core
   while one is free and after its first piece otherwise (``isavex/cores.py``), and ``make test``
   sets no spare cores aside. Result, clean-clone CI run of d565114 on eight cores with nothing
   else running: never more than eight simulations at once; the drawn stage's configuration
   finished after about 31 minutes; the converter's spec items took 5325 s, bounded by
   ``adc_ten``'s pieces one after the other (piece a 2527 to 2581 s of ngspice time at the four
   corners against 2032 s with five to seven simulations on the cores; 4359 to 5262 CPU-s a
   corner); the model runs counted 59 to 107 CPU-s, since every corner's settling simulation was
   made by the settling bench (751 to 859 CPU-s). Then the planted faults took 3278 s: the sign-off
   runs each one as its own sign-off run with two jobs, so ``mdac_unit_undersized`` made its four
   corners' settling simulations of the patched circuit one after another, each behind the model
   runs of the corner before it. ``make test`` took 144.2 minutes of wall time and 568 CPU-minutes,
   over CI's 120, and stays open (pending list, ``cpu_budget``). What remains: the converter decks'
   cost (the design review's remedy, the MDACs' reference-switch decoding), ``adc_ten``'s pieces at
   once without more simulations than cores, and the patched settling simulations of the fault
   side by side.

Fault patch that no longer applied
   In the same run the planted ``stage_two_compensation_dropped`` fault ended in error: its patch
   still named stage two's amplifier line without the reset-gate port that the amplifier gained
   for the residue memory, so ``patch`` rejected it and the fault was never planted. Cause: no
   test applied the patches. Fix: the patch names the present line, and ``tests/test_faults.py``
   applies every planted patch to a copy of the files it touches (it fails on the old patch).

Idle cores in CI
   In the clean-clone CI run of d565114 the cores stood idle for much of the 144 minutes: the drawn
   stage's configuration left its two cores after 31 minutes, the converter's other benches were
   done after 67 minutes while ``adc_ten``'s second pieces ran on four cores until 89 minutes,
   and in the planted faults ``mdac_unit_undersized``'s two jobs made one settling simulation at a
   time for 55 minutes on an otherwise empty machine. Cause: cores were handed out as sign-off
   jobs, and a job whose run waits (a model run behind its corner's settling simulation, a
   bench whose first piece is done) holds its core. Eight copies of the first 0.4 us of the
   settling deck at once took 152 to 164 CPU-s each against 122 s alone, so a full machine costs
   each run about 1.3 times its work, no more. Fix: every simulation and flow that the project's
   benches start waits for a free core, counted from /proc over the whole machine, and starts
   in order of priority, ``adc_ten``'s pieces first (``isavex/cores.py``). ``adc_ten`` runs both
   pieces and its model decks at once. The sign-off gets the number of cores plus seven jobs,
   which lets each planted fault run five jobs and so two corners' settling simulations at once;
   its deck runs start without waiting, and that job count starts at most one fewer of them at
   the outset than there are cores. The drawn stage's settling bench is the converter's command
   bench, so that it waits for cores too; the deck's own cell includes follow the sign-off's
   netlist and add the levels that this configuration does not list. The time-outs of the benches
   whose runs wait were raised to hold the wait (``stage_one_settle`` and ``model`` 150 minutes,
   ``logic_flow`` 120, ``logic_bench`` 60). The drawn stage's DRC, LVS and extraction start beside
   the converter's first deck runs, for about a minute. Result, clean-clone CI run of 76523ee on
   eight cores: ``make test`` took 104.8 minutes and 655 CPU-minutes; the count, as it then stood, read eight
   tools in 416 of 600 ten-second samples and never more; the spec items took 4557 s and the planted faults
   1680 s, every fault caught. The converter's figures were the same as in the run of d565114. The drawn
   stage's settling figures now equal the converter's at the corners that both configurations
   have (1.4823 and 1.3497 mV at slow_hot, against 1.4615 and 1.3291 from its deck bench in the run
   of d565114); 0.589 and 0.568 mV at ff, 1.14 V, 85 C. What made the deck bench differ by about
   1.4% was not traced; both decks have the same options in the same order. The CPU counts rose
   (``adc_ten`` 4658 to 5995 CPU-s a corner, the settling runs 803 to 983), with every core busy
   for longer, and the run showed three things to mend: the first settling simulation took
   a core at the start before any piece of ``adc_ten`` had asked for one; ``adc_ten``'s model decks
   at tt ran a settling simulation of their own, since that bench's netlist also holds the S/H and
   so gives another key; and several tools are scripts that run a binary of another name
   (openroad.bin, yosys.bin, klayout.bin, magicexec, netgenexec), which the count did not name, so
   the flow's tools and the drawn stage's DRC and LVS went uncounted. The names are counted since:
   the clean-clone CI run of 4d7570c took 93.8 minutes and 592 CPU-minutes, spec items 4108 s and
   faults 1452 s, with the same figures. Its count read eleven tools once at the start (the drawn
   stage's DRC, LVS and extraction beside the first deck runs) and nine three times, once at the
   start and twice near the end of the spec items, where which tools ran was not read, of 547
   samples. The count is read before a start, so the sign-off's own runs, and a tool that a running
   script starts next, are not held back.

   With ``stage_one_ac`` a command bench, the sign-off's own deck runs are five (``adc_dc`` and
   ``loops_ac``'s four), so the job count no longer has to ration them on a machine of six or more
   cores. It is 60 there, so that every run starts at once and waits for its core, and a planted
   fault's third of the jobs covers the mdac fault's 20 model runs, whose four corners' settling
   and transfer simulations then run together. Clean-clone CI run of 5435e9f on eight cores:
   ``make test`` took 59.2 minutes and 442 CPU-minutes, the spec items 2711 s and the four planted
   faults 796 s, every fault caught.

Robustness set
   ``make robustness`` runs the perturbed runs that accept a simulation setting: the stage-pair
   deck of ``stage_one_settle`` with trapezoidal integration at the default tolerance and the
   clock 0 to 35 ps late in 5 ps steps, ``adc_dc`` at tt with the clock 0, 7, 17 and 29 ps late,
   and both pieces of ``adc_ten`` at every corner. A run passes when ngspice reaches the end of its
   transient. CPU times are ngspice's own counts, taken with 8 to 14 runs on eight cores.

   .. list-table::
      :header-rows: 1
      :widths: 30 40 30

      * - Settings
        - Runs
        - Result
      * - No windows, trapezoidal, 0.5 ns ceiling
        - stage pair (5.35 us deck), 8 clock offsets
        - 0 of 8; stops at 0.40 to 1.00 us
      * - Windows every 200 ps over 16 ns after each edge and over the first 1.1 us, 0.5 ns
          ceiling, sparse solver
        - stage pair (5.35 us deck), 8 offsets; ``adc_dc``, 4 offsets; ``adc_ten`` as one
          22.7 us run at tt and slow_cold
        - 8 of 8 (1358 to 1380 CPU-s); 4 of 4 (1986 to 2011 CPU-s, codes 51, 512 and 819 in
          each, error 2 LSB); ``adc_ten`` stopped by hand after 32 CPU-minutes when the settings
          changed, not counted
      * - Windows every 200 ps over 16 ns after each edge and over the deck's own ramp, 1 ns
          ceiling between windows, KLU (the settings in the benches)
        - stage pair (1.95 us deck), 8 offsets; ``adc_dc``, 4 offsets; ``adc_ten`` as one
          22.7 us run at every corner; ``adc_ten`` pieces a and b at every corner
        - 8 of 8 (485 to 582 CPU-s); 4 of 4 (1807 to 1842 CPU-s, codes 51, 512 and 819, error
          2 LSB, enable margin 4.62 to 4.64 ns); the single ``adc_ten`` runs stopped by hand after
          about 30 CPU-minutes when the bench was split in two pieces, not counted; pieces a and
          b 8 of 8 (2963 to 3088 and 2510 to 2631 CPU-s), all 50 codes within 4 LSB of the
          ideal quantiser and 0.63 LSB of the best-fit line

First code after reset
   The first ``valid`` after reset carried a code whose conversion A had no sample behind it.
   Cause: the back end counted the frame in which reset was released. Fix: ``valid`` waits for a
   frame that started at c0 after reset.

Enable-margin measurement
   The first version of the margin measurement reported about 120 ns for an enable that changed
   inside its own phase. Cause: it measured only from the phase's last fall and to its next rise.
   Fix: an edge that falls while its phase is on gives a negative margin; a test covers it.

Enable margin during the supply ramp
   The first complete ``adc_dc`` run printed ``enable_margin_ns = -2.98``, from an enable edge at
   59.8 ns while the supply was still ramping. Fix: edges before
   reset is released are not counted, and a test covers an edge before and after the release.

End codes
   Codes 0 and 1023 are never produced. Cause: each conversion spans at most +/-2043 quarter-LSB,
   so the sum of two spans +/-4086 eighth-LSB and the upper ten bits reach only 1 to 1022. This is a
   property of the plan's arithmetic, not of a circuit. It costs one code at each end of the range,
   and the back-end test states it.

Co-simulation build
   ngspice reads ``--top-module`` as its own option, and vlnggen names its library after the first
   ``.v`` source, which the ``.sv`` sources do not give. Fix: the wrapper is the only uninstantiated
   module, so Verilator finds the top itself, and the Makefile renames the library. A d_cosim
   library that fails to load is only a message in ngspice and the run goes on, so the block runner
   treats that message as a failure.

OTA
---

Common-mode feedback sign
   Driving the first stage's sinks or top devices directly from the CMFB gate closed the
   common-mode loop with positive sign through the inverting output stage. Fix: the CMFB gate acts
   through an NMOS into a PMOS mirror that supplies the top current.

Common-mode error with a split top current
   With only half of the top current under the CMFB, the output common mode was off by up to 54 mV.
   Fix: the whole top current is under control.

Mirror ratios
   Narrow single-finger mirror devices were 30% off their ratios. Fix: equal-width fingers.

PMOS cascode at fast_hot
   The cascode went into triode because its bias diode did not track the output device's Vsg. Fix:
   a triode-stack bias and a slightly larger output-stage Vsg.

Common-mode margin
   The CMFB loop margin fell to 48 degrees because of a slow long-channel control mirror. Fix:
   0.5 um devices in that mirror.

Miller margin
   Plain Miller compensation gave 62 degrees at tt. Fix: an rppd zero resistor in series with the
   Miller capacitor, which gives 72 to 81 degrees over the corners with ``cc=9.8``.

Loop margins below the design target
   With ``cc=9.8`` the stage loops met the 55 degree limit but not the plan's design target of
   65 degrees (70 at slow_hot). Stage one's ``stage_one_ac`` gave 61.7, 66.4, 63.4 and 57.1
   degrees at tt, slow_cold, slow_hot and fast_hot, and stage two's loop in ``loops_ac`` 56.4 at
   fast_hot. Cause: the loop crossed over at 17 to 21 MHz, too close to the output pole set by
   the stage load. Fix: 12 um Miller capacitors (216 fF) in both stages, which put the crossover at
   13 to 16 MHz. Stage one then gave 73.7, 78.2, 74.8 and 69.0 degrees (``signoff sim``, schematic,
   the four corners in that order), and the settling error at slow_hot rose from 0.0061 to
   0.043 mV, against 0.5 mV. ``cc=11.5`` gave 71.3 at tt and 66.6 at fast_hot and ``cc=13``
   73.2 at fast_hot and 78.9 at slow_hot with a crossover of 11.5 MHz there, so 12 keeps about
   4 degrees over each target without giving up more bandwidth.

Output common mode in the loop benches
   ``stage_one_ac`` prints ``output_cm_mv``, the output common mode at the end of its one amplify
   phase: 44 to 85 mV above vcm over the corners (``cc=12``, extracted layout at tt). That phase is
   the first after the bench's set-up, where the outputs are held at vcm and the sense node at
   vbn while the bias settles, so the refresh capacitors have not yet shared charge with the sense
   capacitors. It is not the settled level. The settled level is 15.1 mV above vcm in
   ``ota_offset`` at tt (DC, with the settled level shift of the switched-capacitor sense), 3.9
   to 37.2 mV over its 30 mismatch samples, and the converter's own start-up figure, taken after
   10 us of conversion, is within 20 mV at every corner (README). The sweeps are therefore
   taken up to about 70 mV from the converter's output common mode. Runs at tt whose common mode
   differed (65.5 and 70.1 mV with two sets of solver settings, 70.1 and 85.3 mV on the schematic
   and the extracted layout) gave phase margins within 0.4 degrees of each other, so the bench was
   left as it is. The margins at the settled common mode were not measured.

Low-frequency loop gain of the stage-one sweep
   The loop sweep of ``stage_one_ac`` (written to ``loop.txt`` and plotted in the datasheet) reads
   only 38 dB of differential loop gain from 10 Hz to about 300 kHz at tt, extracted, while the
   open-loop gain is 81.7 dB and beta about 0.42. The voltage-injection ratio alone gives 75 dB
   with a pole near 3 kHz, as expected, but the current-injection ratio stays at 38 dB up to
   1 MHz, and Middlebrook's combination follows the smaller of the two. The cause is not found.
   At the 15.7 MHz crossover the current ratio is more than 20 dB above the voltage ratio, so the
   combined gain and phase there follow the voltage ratio within about 1 dB, and the phase-margin
   rows are read there. The gain row comes from the open-loop sweep, not from this one.

Loop-bench inductors
   A 1 TH inductor disturbs the transient integration, and 1 MH puts an LC resonance near 250 Hz
   that breaks phase unwrapping. Fix: 1 MH in the transient and 1 TH for the AC sweeps.

Comparator, phases and bias
---------------------------

Non-overlap gap
   The first phase generator gave a 0.57 ns gap and a 0.14 ns early lead at tt, because a kit delay
   cell is only 0.16 to 0.38 ns. Fix: a shared delay line, later replaced by fewer devices (see
   simulation time).

Comparator plate reset
   With a four-cell delay the top-plate reset came about 1.8 ns after tracking ended at slow_cold,
   while the decision took 1.6 to 1.8 ns. Fix: a longer delay at first, later a reset started by
   the latch's own decision.

Threshold bench
   ``comparator_threshold`` stopped with "timestep too small" on a clock edge. Fix: a 0.2 ns step
   ceiling in that bench.

Comparator cost
   The comparator held six delay cells (48 transistors) only to delay its plate reset, and the
   phase generator a 15-cell delay line, together about 430 of the converter's 1400 devices. Fix:
   RC lags into kit gates (first of rppd, then slow inverters, see above). The comparator went from 103 to 45 transistors and
   the phase generator from 186 to 42, with the same thresholds, decision times and gaps at every
   corner (``comparator_threshold``, ``comparator_speed``, ``phases_timing``).

Shared threshold nodes
   Tying each side's threshold capacitors to a driven step node, with trim capacitors to vss, made
   the th = +/-1 comparators decide wrongly: the firing kick moved the driven node, and the unequal
   couplings turned that into about 50 mV of differential error. Fix: balanced falling and rising
   capacitors on each side, with their two bottom nodes shared by both sides.

Self-timed plate reset
   A reset started by the latch's decision failed in two ways. A nor2 on the two latch outputs
   loaded them unequally and gave more than 1 mV of offset, and at slow_cold the floating top plates
   started near 0.7 V, where the PMOS input pair cannot conduct, so the latch never decided and the
   plates were never reset. Fix: the reset is timed by an RC lag of about 3 ns from the end of
   tracking (3.9 ns at tt, 2.8 ns at fast_hot), longer than the slowest decision (1.71 ns at
   slow_cold).

Balanced mid comparator
   In a run stopped 1.2 ns into a decision, stage one's mid comparator had 0.1 mV at its input and
   both latch nodes near mid-rail. Cause: its threshold was exactly zero, and a mid-scale input or
   the first frames after reset give an exactly zero residue in a noiseless run without mismatch,
   so the symmetric latch had nothing to decide on. Fix: its threshold capacitors put the threshold
   at Vref/128 (3.9 mV), so a zero residue is a 3.9 mV overdrive, which decides faster than the
   1 mV overdrive of ``comparator_speed`` (0.84 ns at tt, 1.71 ns at slow_cold). At the input
   that is 15 uV, far inside the final decision's margin. The two outer comparators of both stages
   see 125 mV at a zero residue.

MDAC and stages
---------------

Switches at minimum length
   A 2/4 um transmission gate at L = 0.13 um measured 10 kohm at 0.6 V at slow_cold, because the
   threshold is higher at minimum length (0.42 V against 0.35 V at 0.2 um). Fix: L = 0.2 um and
   4/8 um gates, 2.5 kohm at slow_cold (``stage_one_switches``).

Stage operating point
   Decks holding whole stages failed their operating point, with NaN on every node, because of
   floating plates and latches. Fix: long transients start from zero with ``uic``, and a floating
   next-stage MDAC used as a load was replaced by a real ``stage_two``.

Sample-and-hold common mode
   The S/H's amplifier refreshed its CMFB on track and hold, the only phases the cell saw. That is
   one charge transfer a 2 us frame, none while reset holds the S/H in hold, and each transfer only
   halves the error (equal refresh and sense capacitors). In the first complete ``adc_dc`` run at
   tt the S/H's output common mode stood at 0.93 V against vcm = 0.6 V at 300 ns, so the four
   transfers before the start-up instant would leave about 20 mV, the specification's limit. Fix:
   the cell takes ph1 and ph2 and refreshes every clock cycle, reset included. The refresh
   capacitors leave the output in ph2, while stage one samples it, and any charge they move is
   common mode, which leaves the held difference unchanged to first order. In the robustness set's
   ``adc_ten`` runs the S/H's error at the start-up instant is 3.7 to 16.5 mV, and the stages' 7.7
   to 18.2 mV is now the larger.

Memory of the previous residue
   The settling bench converted a constant input, so every amplify phase repeated the residue
   before it. The output reset in the sampling phase shorted only out_p and out_n, and through the
   Miller capacitors the first stage kept about -0.8 of the previous residue, so each amplify phase
   started driven toward the last one. A constant input hid this, because the stage was then
   pre-driven toward the right answer. With the bench's input alternating between +0.5 and -0.5 V
   from sample to sample, the drawn stage missed the 0.5 mV row by far: 5.72 mV at slow_hot and
   0.80 mV at ff, 1.14 V, 85 C, positive residue after a negative one (``signoff sim`` of 6070355),
   against 0.048 mV at slow_hot with a constant input. Fix: a transmission gate (nmos 0.5/0.13 um,
   pmos 1/0.13 um) across firstp and firstn, closed in each amplifier's reset (the sampling phase
   in the stages, track in the S/H). The settling bench now steps from a residue of the opposite
   sign, with both signs in both exchange states. On the drawn stage this gives 1.46 mV at
   slow_hot and 0.59 mV at ff, 1.14 V, 85 C, and the settled residue moves from 498.65 to 498.94 mV
   at slow_hot (``signoff sim`` of 1cc3c99).

Full-scale step from reset
   The misses below came from the settling bench's sequence, not from the converter's own steps
   (settling bench sequence, below). With the memory gone, every amplify phase slews from zero to a full-scale
   residue. With 3 uA a side into its 12 um Miller capacitor, stage one's first stage slewed for
   about 35 ns of the 88 ns phase at slow_hot and then overshot by 8% and rang. It missed the
   0.5 mV row at slow_hot (1.823 and 1.589 mV in the clean-clone CI run of 81bdf49, normal and
   exchanged) and at ff, 1.14 V, 85 C (0.59 and 0.56 mV), and its +451 ppm of settling error at tt
   was an error common to both exchange states that kept exchange improvement at 5.7 dB. Three
   attempts were made, the second on an edited extraction of the drawn stage with the first half
   of the deck (positive residue only):

   1. The reset gate alone, drawn and extracted: the figures above.
   2. Twice the first-stage current (tail, fold sinks and top sources): 0.87 mV at slow_hot and
      0.13 mV at ff, 1.14 V, 85 C.
   3. Twice the first-stage current, drawn and extracted in three forms on the shielded layout
      with the corrected common-mode mirror (``signoff sim``):

      a. 10 um Miller capacitors and 60 um zero resistors, the whole common-mode mirror doubled
         with the current (cd1f878): 0.098 and 0.118 mV at slow_hot, 0.023 mV at tt, 45 ppm of
         settling error and 11.3 dB of exchange improvement at tt. The common-mode loop's crossover
         doubled to 29 MHz, however, and left 36.2 and 33.4 degrees of common-mode margin at tt
         and fast_hot against the 45 degree row, and 54.0 degrees of differential margin at
         fast_hot against 55.
      b. 12 um Miller capacitors (5abd2f9): the margins were met, but the 60 um resistor's zero
         (about 23 MHz) sat below the 31 MHz crossover, and the stage settled in 4.19 mV at
         slow_hot and overshot by 889 ppm at tt.
      c. The common-mode mirror kept at one unit, so that it controls 3 uA a side, and a fixed
         pmos source from the reference gate for the rest of the top current, with 11 um Miller
         capacitors and 60 um zero resistors (``ota_split``, fd7af84). Every loop row is met at the
         four corners (47.5 degrees of common-mode margin at fast_hot is the least), the output
         common mode stays within 7.8 mV of vcm, and the model gives 17.1 dB of exchange
         improvement with -191 ppm of settling error at tt (clean-clone CI run of 5435e9f). The
         step settles in 0.096 mV at tt and 0.004 mV at fast_hot, and misses at slow_hot (1.003 and
         0.986 mV) and at slow_cold (1.863 and 1.778 mV), where the one-unit amplifier had met the
         row with 0.467 mV. Both misses are overshoots, -2006 and -3729 ppm in the model, and the
         second one sets the worst sfdr, 64.6 dB at slow_cold. There the output common mode jumps about 140 mV at the
         start of amplify and is still 16 mV off at the end of the phase, because the common-mode
         loop (13 MHz at slow_hot) controls only half of the top current, and the differential
         overshoot follows that swing. With 40 um zero resistors the step settled worse (1.39 mV)
         and the loops missed their margins at fast_hot. This form is the one drawn.

   The fixed source's fingers are 0.63 um wide, near the reference's 0.6 um, and 5% more of them
   cover the sinks' excess and the tail's shortfall. With 1.89 um fingers it carried less current
   per um than the reference, and the output common mode stood 40 mV high at tt. On the converter's own
   steps form c meets the rows at every corner (settling bench sequence, below).

Settling bench sequence
   ``stage_one_settle`` tied stage one's reset enable low and its select high, so every measured
   amplify phase came one sampling phase after an amplify phase of the opposite full-scale residue,
   with no reset phase between. The converter never makes that step: between conversions c0 and
   c5 give stage one a reset phase while stage two resets, and inside a conversion a full-scale
   residue follows one of the same sign. On that sequence form c missed at slow_cold (1.863 mV) and
   slow_hot (1.003 mV) in the clean-clone CI run of 5435e9f, and the model took -3729 ppm of
   settling error at slow_cold from it. Fix: the bench steps the stages as the sequencer does
   (``isavex/sequence.py``): the enables through the top's boundary buffers, the clock through its
   buffer, the top's wire loads, and after a warm-up conversion one conversion of each sign in each
   exchange state at +-0.5 V, signs alternating, so that each first pass follows the opposite
   residue and a reset phase and each pass inside follows a residue of the same sign. Both passes
   are held 200 ns and read twice: where a normal phase's ph1e would fall (the held phase runs as a
   normal one up to there) and where the held phase's clock falls. A first form with a separate
   reference conversion for each held pass ran 6.4 us at 1500 to 1600 CPU-s a corner; the two
   forms agree within 3 uV at tt and slow_cold, and the held phases moved by under 0.1 uV from 200
   to 300 ns at the four corners and at ff, 1.14 V, 85 C (``signoff sim``). The 4 us form costs 947
   to 959 CPU-s a corner alone. Worst of both passes and signs, extracted stage one, in the
   clean-clone CI run of ca553c1: 0.0073 / 0.0060 mV (normal / exchanged) at tt, 0.1815 / 0.1125 at
   slow_cold, 0.0473 / 0.0295 at slow_hot, 0.0075 / 0.0076 at fast_hot and 0.0124 / 0.0105 at ff,
   1.14 V, 85 C. Stage one's settling error in the model is now -15 ppm at tt and -363 ppm at
   slow_cold, exchange improvement 13.3 dB and the worst sfdr 79.3 dB (slow_hot sample 3). That
   run's ``make test`` took 113.5 minutes and 849 CPU-minutes against 59.2 and 442 for 5435e9f,
   more than the settling runs' longer simulation explains; the cause was not traced.

Loop bench operating point with the reset gate
   With the reset gate in place, ``stage_one_ac`` at slow_cold printed no figures. Its n-side
   DC-path check found 1.8 uV across the inductor, against the deck's 1 uV bound, which is also
   ngspice's default vntol, so a converged point could miss it. Fix: vntol 1e-8 in the deck.
   The check then reads 0, with 79.37 dB of gain and 77.7 degrees of margin at slow_cold.

Loop bench operating point on the shielded layout
   With the shielded, balanced layout, ``stage_one_ac`` found no operating point for its sweeps at
   tt (clean-clone CI run of 81bdf49, and ``signoff sim`` of b50a1ac and 61b1af8). Gmin and source
   stepping ended with every node at nan, and the transient fallback stopped on a time step too
   small. Nodesets at the amplify levels on the outputs, summing nodes and stage two's outputs
   mended tt, slow_hot and fast_hot, and still failed at slow_cold. Fix: the bench
   (``isavex/loop_ac.py``) runs the deck's transient alone and dumps every node (``wrnodev``),
   then runs the whole deck with a nodeset on each node at its end value, and the sweeps take a
   first iteration from them. Every node also gets an ``.ic`` of zero where the deck sets none,
   because ngspice starts a ``uic`` transient from the nodesets otherwise. The loop breaks'
   shifted nodes get no nodeset, because they follow the outputs in the transient and the summing
   and sense nodes in the sweeps, and a nodeset on them left 23 uV across the DC short, over the
   deck's 1 uV check. Each sweep's point now converges in about a second. The four corners, and
   again with ``input_step=1m``, gave figures in 8 of 8 runs, with phase margins within 0.01
   degree between the two runs of a corner (``signoff sim``, shielded layout with the corrected
   mirror), at 54 to 64 CPU-s a corner against 230 to 490 before.

Alternating input of the settling bench
   The first alternating deck had one corner of the n-side input source out of order, so that
   side ramped over 300 ns from 2.45 us and the exchanged long phases settled to 3 and -123 mV.
   Fix: both sources are written from one list of sample edges, and ``isavex.settle`` fails when
   the two long phases of a state do not settle to opposite signs.

Loop benches
------------

Sweep operating point with the bias cell
   gmin stepping failed at its last step, because the comparators' top plates float. Fix:
   ``rshunt=1e12`` in the loop decks and source stepping with ``itl2=200``. ``loops_ac`` still found
   no operating point at slow_cold, and took more than 8 minutes at tt (see the next entry).

Latched branch in the loop sweeps
   In ``loops_ac`` each summing path held its node at its own output plus a fixed shift, and each
   sense path at the full output common mode plus a shift. Gmin stepping then followed a branch on
   which the outputs of stage two and of its stage-one load sat near 0 V, with the summing nodes and
   the common-mode controls below ground and the control mirrors off. That branch turns back at a
   gmin of 2.6e-7 S at slow_cold and 3.1e-7 S at tt, so gmin stepping failed. Source stepping then
   failed at slow_cold, and at tt, with the summing paths already changed as below, it took about
   100 s for each operating point. Run alone, the sample-and-hold loop failed gmin stepping at tt as
   well. The branch was found by running each loop alone and by reading the solution with ``rshunt``
   set just above the turning point. Nodesets at the transient's end values did not help, because
   the direct iteration gives NaN from the kit's models from any start and gmin stepping begins far
   from the nodesets. Fix: the summing paths follow only the differential output and hold the
   summing common mode at its transient level, and the sense paths follow a fifth of the output
   common mode. Dynamic gmin stepping now converges for both sweeps at every corner, and
   ``op_shift_mv`` is 0.22 to 0.66 mV. Two runs off the corners, slow_cold at -40 C and tt at 1.08
   V, converged the same way. The phase margins agree to 0.002 degree with a run at tt whose
   operating points came from source stepping, and with the figures recorded earlier at fast_hot to
   their 0.1 degree.

Loop bench CPU time
   The deck printed its analysis time only at the end, and each ``reset`` restarts that count, so
   it covered only the last sweep. Fix: it is printed before each reset as well, and the three
   counts add up to the run. With the fix above, one run (transient, two operating points, two
   sweeps) takes 95 s at tt, 144 s at slow_cold, 103 s at slow_hot and 101 s at fast_hot by those
   counts. The process's own CPU time over two runs each on a loaded machine was 85 to 102 s at
   tt, 131 to 154 s at slow_cold, 111 to 112 s at slow_hot and 90 to 111 s at fast_hot.

Sweep operating point with the S/H refreshing on ph1 and ph2
   Once the S/H's amplifier refreshed its CMFB on ph1 and ph2, ``loops_ac`` still gave its four
   figures at tt, slow_hot and fast_hot. At slow_cold the first sweep's operating point failed
   dynamic gmin stepping, true gmin stepping and source stepping, and the transient fallback ran
   past the bench's time limit. A separate deck that solved only that operating point, from the
   transient's end values rounded to seven digits, converged by dynamic gmin stepping in 35 s, so a
   solution exists and the stepping path is what fails. No cause in the new refresh state was pinned
   down. Fix: ``gminfactor=3`` caps each dynamic gmin step at a factor of 3 instead of 10. Both
   sweeps at slow_cold, tt and fast_hot then converge by dynamic gmin stepping. At slow_hot dynamic
   and true gmin stepping fail for both sweeps and source stepping finds the points, which costs
   about 80 s a sweep. Each corner was run once, and by the analysis-time counts a run takes 112 s
   at slow_cold, 120 s at tt, 215 s at slow_hot and 203 s at fast_hot, and ``op_shift_mv`` is 1.00,
   0.71, 1.66 and 0.68 mV. Sense paths for the S/H that follow a tenth of its output common mode
   instead of a fifth also let slow_cold's first operating point converge, in 56 s. That run was
   stopped before its second sweep, and the bench keeps the fifth.

Second operating point after a failed one
   An operating point solved right after a failed one reused the earlier pivot order and failed
   too. Fix: ``reset`` before each sweep, with ``keepopinfo`` so that each sweep keeps its own point.

Transient operating point
   The short transient that sets the DC-only paths failed its own operating point where a plain
   ``op`` converged. Fix: it starts with ``uic`` from a ramped supply; ``optran`` is set only after
   it, because it broke the ``uic`` run.

Operating-point shift
   The deck's operating point sat 4.7 mV from the transient's, because the averages were taken
   through 1 Gohm resistors that leaked. Fix: the averages are taken by a linear controlled source,
   and ``op_shift_mv`` is now 0.22 to 0.48 mV.

Sweep operating point with 12 um Miller capacitors
   With ``cc=12`` the sweeps' operating point of ``stage_one_ac`` failed at tt: gmin and source
   stepping both failed, and the transient fallback left a point that is no DC solution, so the
   deck printed nothing. ``cc=11.5`` ran at tt and failed at slow_hot. ``gminfactor=3`` made it
   worse (tt ran past its time-out, slow_cold and slow_hot failed), and ``itl1=500``, 100 gmin and
   source steps, or a plain first iteration each still failed at tt. Nodesets at the transient's
   end values on the outputs, summing and sense nodes ran the four corners at ``cc=12`` but failed
   at tt with ``cc=11.5``; gmin and source stepping start from zero and do not use them. A chain
   of retries with other settings did not help either, because after a failed source stepping
   ngspice 45 always runs its transient fallback, which took minutes from the failed state and
   reached the bench's time-out before the next setting.

   Cause: two kinds of node with no sound DC solution. A comparator that tracks leaves its top
   plates with no DC path but the 1 Tohm ``rshunt``, so their voltage is set by the devices'
   leakage. A comparator of the amplifying stage fires with both plates on vrefn, so at DC its
   StrongARM latch sits on its balanced, unstable point. Fix, in the benches only: a 1 Gohm path
   from each floating plate to vrefn, and a 1 Mohm pull from one latch node of each firing
   comparator to ground (``rfloat_*`` and ``rtilt_*``). The comparators' outputs are forced in both
   decks, so neither changes what the sweeps measure. Gmin stepping still fails in most runs, and
   source stepping finds the point in every run since (next entry).

Robustness of the sweeps
   Four to sixteen runs on eight cores. A run passes when it prints its figures. The perturbed
   runs move the Miller capacitor of both stages (``cc``) or the held input by 1 mV
   (``input_step``), which moves every node of the transient's end state.

   .. list-table::
      :header-rows: 1
      :widths: 34 36 30

      * - Deck and settings
        - Runs
        - Result
      * - ``stage_one_ac``, floating-plate paths only, schematic of stage one
        - ``cc`` 11.5, 12 and 12.5 at the four corners
        - 9 of 12; tt at 12.5 and slow_cold and fast_hot at 11.5 ran out of time in the transient
          fallback
      * - ``stage_one_ac``, floating-plate paths only, extracted stage one (and so below)
        - ``cc=12`` at the four corners
        - 3 of 4; slow_cold failed source stepping and was stopped in the transient fallback
      * - ``stage_one_ac`` with retries (own setting, nodesets, gmin factor 2, 25 source steps)
        - slow_cold twice (nodesets first in one)
        - 0 of 2; both stopped by hand in the transient fallback after 384 and 466 CPU-s
      * - ``stage_one_ac``, floating-plate paths and latch pulls (the bench)
        - the four corners, and again with ``input_step=1m``
        - 8 of 8, 230 to 490 CPU-s; phase margins within 0.01 degree of each other between the
          two runs of a corner
      * - ``loops_ac``, floating-plate paths on both stage-one copies and latch pulls on stage
          two, from zero
        - the four corners, and again with ``input_step=1m``
        - 8 of 8; phase margins within 0.01 degree of each other between the two runs of a
          corner; since failed at slow_cold (next entry)
      * - ``loops_ac`` as above, with nodesets at the transient's end state (the bench)
        - the four corners, and again with ``input_step=1m``
        - 8 of 8, 176 to 238 CPU-s; phase margins within 0.003 degree of each other between the
          two runs of a corner

Operating point of loops_ac
   After the mid comparator's inner threshold capacitor moved 0.03 um (layout, wide-line space
   between threshold plates), ``loops_ac`` found no operating point for its first sweep at
   slow_cold in the clean-clone CI run of cc5a3f8: dynamic and true gmin stepping and source
   stepping all failed, and the transient fallback stopped on a time step too small. A
   ``signoff sim`` of the same tree failed the same three steppings. The move changes only the
   parasitics of the extracted load, so it is the stepping path from zero that fails, as it did at
   slow_cold before (above). Fix: the bench runs through ``isavex/loop_ac.py``, as
   ``stage_one_ac`` does: the transient alone, then the whole deck with a nodeset on every node at
   its end value. In all eight robustness runs (table above) dynamic gmin stepping fails for both
   sweeps and true gmin stepping completes. The margins agree with the CI run of ca553c1 to
   0.1 degree, and ``op_shift_mv`` is 0.06 to 0.32 mV. The sign-off's only own deck run is now
   ``adc_dc``'s.

   As a command bench ``loops_ac`` waits for free cores, and in the clean-clone CI run of 1a64663
   three of its four corners were still waiting for their sweeps when the bench's 45 minutes,
   kept from the deck bench, ran out (the transients had waited 30 minutes for theirs). Fix: 150
   minutes, as ``stage_one_ac`` has.

Comparisons in the control language
   ``>`` inside a ``let`` is read as output redirection. Fix: ``gt`` and ``lt``.

Settling bench cost
   Four stage pairs (two exchange states, each with a copy clocked ten times slower) over 5 us at
   ``reltol=1e-4`` were far over the CPU budget. Fix: one stage pair, whose clock gives a normal and
   then a long amplify phase on the same sample in each exchange state. The long phase was 2 us at
   first. The 5.35 us run took 531 CPU-s at tt on a loaded machine, so the long phase was cut to
   500 ns. The edge windows then made the 2.35 us run cost 614 to 629 CPU-s (tt and slow_cold, ten
   runs on eight cores), so it was cut again to 300 ns, over thirty settling time constants at
   every corner. The 1.95 us run took 599 to 740 CPU-s under the same load and 704 to 788 in CI,
   against the plan's 5 CPU-minutes (pending list).
   Before the windows were added, the 2.35 us run gave 0.0087 and 0.0085 mV at slow_cold in
   384 CPU-s, against 0.0087 and 0.0084 mV from the 5.35 us run recorded earlier.

Mismatch
--------

``make mismatch`` runs 30 samples of four short block benches at tt through ``signoff sim`` with
the kit's mismatch models (``benches/blocks/mismatch.toml``; the seeds are the sample numbers 1
to 30), summarises them with ``isavex/mismatch.py``, and then runs two samples of ``adc_ten``.
Every matched unit is its own instance, and a bench of three capacitors at the top level and
two inside a subcircuit confirmed that each instance of cap_cmim draws its own value. The
figures below are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 28 10 10 16 36

   * - Figure
     - Mean
     - Sigma
     - Worst (seed)
     - Budget
   * - Comparator threshold error, +Vref/4 (``comparator_offset``)
     - +6.0 mV
     - 5.25 mV
     - +14 mV (1)
     - 30 mV
   * - Comparator threshold error, mid (Vref/128)
     - -1.5 mV
     - 4.78 mV
     - -10 mV (1)
     - 30 mV
   * - Comparator threshold error, -Vref/4
     - -5.9 mV
     - 7.24 mV
     - -18 mV (9)
     - 30 mV
   * - MDAC ratio error, p side (``mdac_ratio``)
     - +0.019 %
     - 0.134 %
     - +0.227 % (21)
     - 0.12 % sigma for one unit: over by 12 %, within the spread of a 30-sample estimate
   * - MDAC ratio error, n side
     - -0.010 %
     - 0.128 %
     - -0.417 % (27)
     - as above
   * - OTA offset, input-referred (``ota_offset``)
     - -0.63 mV
     - 3.05 mV
     - -7.82 mV (1)
     - 40 mV: what the 125 mV redundancy leaves after the comparator's 30 mV, over the residue's
       noise gain of about 2.4
   * - Bias sink error, S/H (``bias_spread``)
     - +0.79 %
     - 1.69 %
     - +3.78 % (2)
     - 5 %, a design margin (the plan gives none)
   * - Bias sink error, stage one
     - +0.78 %
     - 2.10 %
     - +5.85 % (18)
     - over the 5 % margin in one sample; a 6 % lower bias slows the loop by about as much, against
       a settling error of 0.043 mV at slow_hot with a 0.5 mV limit
   * - Bias sink error, stage two
     - +1.02 %
     - 1.78 %
     - +4.76 % (19)
     - 5 %

``signoff sim`` accepts no fewer than two samples of ``adc_ten``, and runs the nominal corner
beside them. A first run was stopped by hand after about 25 CPU-minutes of each piece, to free the
cores for a CI run. The second run (commit 445fa5e, stage one extracted, tt) finished the nominal
run and seeds 1 and 2:

.. list-table::
   :header-rows: 1
   :widths: 31 23 23 23

   * - Figure
     - Nominal
     - Seed 1
     - Seed 2
   * - codes of the ten inputs
     - 51, 154, 256, 358, 461, 563, 665, 767, 870, 972
     - 54, 156, 259, 361, 464, 566, 668, 770, 872, 975
     - 49, 151, 253, 355, 458, 559, 662, 764, 867, 969
   * - distance from the best-fit line
     - 0.694 LSB
     - 0.506 LSB
     - 0.770 LSB
   * - offset of the fit
     - 511.70 codes
     - 514.54 codes
     - 508.83 codes
   * - supply power
     - 227.4 uW
     - 228.3 uW
     - 225.4 uW
   * - start-up common-mode error (S/H, stage one, stage two)
     - 12.2, 12.2, 15.1 mV
     - 19.6, 17.7, 17.0 mV
     - 14.8, 7.5, 8.8 mV
   * - enable margin
     - 4.604 ns
     - 4.607 ns
     - 4.496 ns

The seeds move the codes by about 3 LSB either way (the untrimmed offset) and keep the fit within
0.77 LSB. Seed 1's start-up figure, 19.6 mV on the S/H against the 20 mV row, is 0.4 mV under the
limit, so the amplifiers' output common mode with mismatch is the row closest to its limit.
Pieces a and b took 3447 and 2616 CPU-s for seed 1 and 3360 and 2674 for seed 2.

The MDAC ratio is read from the AC charge of each capacitor pair in amplify, with the roles
exchanged between two sweeps of the same sample. The OTA offset is read in unity feedback at DC,
with the switched-capacitor sense replaced by its settled level shift; the same bench gives the
output common mode at 3.9 to 37.2 mV above vcm over the samples. The comparator thresholds come
from a 4 mV staircase through each comparator of stage one (``comparator_offset``), so each is
known to 4 mV; the mean errors of the outer two, +6.0 and -5.9 mV, are those of their threshold
capacitors without mismatch (+6 and -6 mV in the same bench at tt).

Comparator bench stop
   Seed 20 of the first comparator run stopped with "timestep too small" at 220 ns, and 29 seeds
   ran. Cause: the collapse of the converter's benches; the bench had no edge windows. Fix: the
   clock starts at 0 so that its edges fall in ``benches/edges.inc``, which the deck includes. That
   run also ramped the input between strobes instead of stepping it, which biased the mean, and
   the staircase now steps 40 ns after each strobe. The next run of 30 seeds printed no threshold
   in 29 of them, because the first strobe decides on the start-up state and its output was high;
   the search now starts at the second strobe. The third run gave all 30 seeds (table above).

Crossings
---------

``make crossings`` runs each block's shortest bench through ``signoff sim`` with
``benches/blocks/crossings.toml`` at four crossings of the specification's ranges: slow_cold (ss,
1.14 V, 0 C, worst-case passives, as in the limits file), fast_hot_low (ff, 1.14 V, 85 C,
best-case passives), slow_best_passives (ss, 1.14 V, 85 C, best-case resistors and capacitors)
and fast_worst_passives (ff, 1.32 V, 85 C, worst-case resistors and capacitors). Each was run
once; figures are from the schematic unless marked.

.. list-table::
   :header-rows: 1
   :widths: 22 26 13 13 13 13

   * - Bench
     - Figure
     - slow_cold
     - fast_hot_low
     - slow_best_passives
     - fast_worst_passives
   * - ``phases_timing``
     - non-overlap gap, rise and fall
     - 5.88 ns
     - 4.28 ns
     - 6.09 ns
     - 4.40 ns
   * -
     - early-phase lead
     - 2.21 ns
     - 1.09 ns
     - 1.86 ns
     - 1.00 ns
   * - ``comparator_speed``
     - decision at 1 mV overdrive
     - 2.52 ns
     - 0.90 ns
     - 1.78 ns
     - 0.64 ns
   * - ``bias_spread``
     - sink error against the reference
     - +0.30 %
     - +1.33 %
     - +0.45 %
     - +1.80 %
   * - ``mdac_ratio``
     - feedback pair, p side
     - 219.1 fF
     - 179.8 fF
     - 179.8 fF
     - 219.2 fF
   * - ``sample_hold_dc``
     - held-value error, first sample
     - -0.073 mV
     - -0.205 mV
     - -0.131 mV
     - -0.120 mV
   * - ``ota_ac``
     - loop phase margin at beta 0.42
     - 92.9 deg
     - no operating point
     - 81.5 deg
     - 90.3 deg
   * - ``stage_one_switches``
     - worst on-resistance of the sampling, reset and feedback gates (select gates)
     - 2.49 kohm (12.4)
     - 0.73 kohm (3.1)
     - 1.66 kohm (7.7)
     - 0.45 kohm (1.9)
   * - ``comparator_offset``
     - threshold error, +Vref/4, mid, -Vref/4 (4 mV steps)
     - +6, -2, -6 mV
     - +6, -2, -10 mV
     - +6, -2, -6 mV
     - +10, -2, -10 mV
   * - ``loops_ac``, extracted stage one as load
     - stage two phase margin
     - 75.6 deg
     - 66.3 deg
     - 65.8 deg
     - 73.3 deg
   * -
     - S/H phase margin
     - 73.0 deg
     - 58.4 deg
     - 58.6 deg
     - 67.7 deg
   * - ``stage_one_ac``, extracted
     - phase margin
     - 78.3 deg
     - 69.3 deg
     - 68.7 deg
     - 75.9 deg
   * -
     - open-loop gain
     - 79.4 dB
     - 79.2 dB
     - 79.0 dB
     - 83.2 dB
   * -
     - CM loop phase margin
     - 71.0 deg
     - 60.8 deg
     - 61.7 deg
     - 67.6 deg

``stage_one_switches`` probes devices by their schematic names, so it ran on the schematic
(``--schematic``). At slow_best_passives the phase margins of stage one (68.7 degrees) and
stage two (65.8 degrees) are under the 70 degrees that the plan aims for at slow_hot, whose
passives are worst-case; the rows' 55 degrees hold at every crossing. The comparator decides in 2.52 ns at slow_cold with 1 mV of overdrive, over the plan's 2 ns
budget but within the 5.88 ns non-overlap gap there, in which it must decide; it stays on the
pending list (``crossing_runs``). ``ota_ac`` found no operating point at fast_hot_low: dynamic and
true gmin stepping, source stepping and the transient fallback all failed. Inside stage one the same
OTA gives its figures there (``stage_one_ac`` above), so this is the block bench's operating
point, which stays on the pending list. ``sample_hold_dc`` gives an output common mode 78 to
116 mV above vcm in its one hold phase after set-up, as the stage bench does (entry "Output
common mode in the loop benches").

Block benches under the sign-off
   Under ``signoff sim`` the older block benches gave no figures: ``phases_timing`` saw no phase
   edge, ``ota_ac`` ran without its options, and ``comparator_threshold`` and ``bias_mirror`` found
   nothing to measure. Cause: the sign-off takes a deck's first line as its title, and those decks,
   written for the project's own runner, began with their supply source or options line. Fix: each
   block bench begins with a title line; the runner reads it as a comment.

Layout
------

Stage one is drawn by ``layout/stage_one.py`` from three blocks drawn by their own scripts
(``layout/mdac.py``, ``layout/ota.py``, ``layout/comparator.py``), each of which passes the kit's
DRC and LVS alone. The kit's PCells are drawn by KLayout one variant at a time
(``layout/pcells.py``) and placed with gdstk (``layout/kit.py``); every other shape and wire is
written out in the scripts. ``make layout`` writes ``build/layout/stage_one.gds``, and
``make layout-png`` redraws ``doc/stage_one_layout.png`` from it.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Cell
     - Size (um)
     - Arrangement
   * - mdac
     - 97.5 x 96.9
     - The p row a1 b1 b2 a2 above the n row a1 b1 b2 a2, in a ring of 16 dummy units whose plates
       are shorted to vss, so every active unit has the same neighbours. The array's metal4 to
       TopMetal1 is mirrored about the axis between the rows. Each unit's switches sit outside its
       own column in the same order on both sides, and the decoding row sits above the p switches,
       away from the array and the summing routes.
   * - ota
     - 108 x 35 (cc=12)
     - The input pair as four 2-finger units in the order p n n p on one tail track. The cascodes,
       output devices, Miller capacitors and zero resistors of the two sides are mirror images
       about the centre line, and the PMOS and NMOS mirrors are matched groups with equal
       fingers. The 40 um zero resistors are drawn by the PCell as four 10 um segments in series.
   * - comparator
     - 15.6 x 25.5
     - Each half of the StrongARM, its input capacitor and its threshold capacitors drawn once and
       reflected, with the tail on the centre line. The threshold capacitors are mirrored rather
       than common-centroid, because the two sizes share no grid.
   * - stage_one
     - 142.6 x 149.9
     - The OTA turned to face the MDAC across a 10 um side channel, where the summing lines and
       gate lines run as mirror images with a vss wire on each side. The comparators, input select
       and gating cells in a row above a channel of 26 metal4 tracks, with comp_p and comp_n between
       vss tracks.

``signoff run signoff/stage_one.toml`` gives no DRC marker, an LVS match (431 devices and 29
ports) and 2121 fF of extracted wiring capacitance. The extracted netlist replaces the schematic
of stage one in every bench of ``signoff/isavex.toml`` (its ``layout`` key), and stage one's
estimated wire loads were dropped with it.

Drawn-block row
   ``signoff/stage_one.toml`` first judged the open-loop gain on ``stage_one_ac``. In the CI run of
   commit 05dfc46 its tt run solved both sweeps' operating points by source stepping but failed the
   deck's checks on them and printed nothing, while the same deck passed at tt in
   ``signoff/isavex.toml`` of the same run; the cause was not found. Fix: the configuration's row
   is ``settling_normal`` on ``stage_one_settle``, whose transient needs no operating point. Both
   benches include the schematic levels that the configuration does not list.

Small capacitors on TopMetal1
   A cap_cmim under about 2.6 um has a PCell TopMetal1 narrower than 1.64 um, which fails TM1.a
   by itself. Fix: a TopMetal1 strip at least 1.64 um wide covers the plate for its full height
   and leaves over the MIM edge.

TopVia1 enclosure
   ``kit.via`` drew a 0.38 um Metal5 pad under a 0.42 um TopVia1, short of the 0.1 um enclosure of
   TV1.c. Fix: a 0.62 um Metal5 pad when the stack reaches TopMetal1.

Wide-line space between threshold plates
   In the mid comparator the metal5 bottom plates of the outer and inner threshold capacitors
   (3.45 and 3.43 um) ran side by side 0.21 um apart, under the 0.24 um that the kit's rule Mn.e
   sets beside a line wider than 0.39 um over a run of more than 1.0 um. The kit's deck as
   installed does not flag that rule between two wide shapes, so the drawn stage's DRC passed.
   Fix: the inner capacitor's MIM lies two plate margins and the wide-line space past the outer
   one (``MIM_PLATE`` and ``WIDE_SPACE`` in ``layout/kit.py``), which moves it 0.03 um in the mid
   comparator; the hi and lo comparators' plates are 0.315 um apart.

Tap buried layers
   At a pitch of 16.4 um the buried layers that the deck derives under neighbouring comparators'
   taps were too close (NBL.b), and a tap's buried layer across the edge of the one derived from a
   wide NWell failed NBL.a. Fix: a 16.8 um pitch, and the well extended so that each tap's buried
   layer lies 1 um inside it.

Comparator input capacitance
   Open. Extracted alone, one comparator has 3.14 fF on inp and 6.17 fF on inn, because its inn
   line crosses the cell on metal2, so stage one's comp_p and comp_n carry 26.95 and 35.67 fF. They
   load the select switches while the comparators sample, and can move a threshold only through
   the charge that the input switches share with them as they open. The two sides are not
   balanced, and the mismatch samples were run on the schematic, which does not see it.

Summing-node coupling and unequal sides
   The amplifier's inn pin riser ran 1 um from the outp riser on metal3 for 14.7 um, so the
   extracted stage coupled gate_p to out_p by 0.797 fF against 0.015 fF on the n side. That is
   extra feedback capacitance on one side, and it gave stage one a settled gain error of -0.211%
   common to both exchange states at tt, which exchange cannot cancel. The two sides were also
   routed unequally (29 p/n pairs of nets differing by more than 0.5 fF, cms 5.19 fF to out_p
   against 1.28 fF to out_n). Fix: grounded risers between and beside the amplifier's input and
   output pins, grounded tracks between the input pairs and beside the references, mirrored
   output columns, the output reset switch on the axis and end dummies on the input pair. Each
   summing node now couples 0.015 to 0.017 fF to each output, no pair differs by more than
   0.5 fF, and the common gain error is -0.036% at tt (``signoff sim`` of the model, shielded
   layout). ``make layout`` prints the coupling report.

   The same repair was built once before, without the first-stage reset gate, and backed out,
   because stage one's start-up common mode then rose from 18.9 to 21.0 mV at slow_cold, over its
   20 mV row. The old layout's one-sided coupling of out_p into cms had hidden about 3.6 mV of the
   amplifier's own common-mode offset (output common-mode offset, below). With the shield alone on
   the present amplifier ``adc_ten`` gave 20.98 mV at slow_cold, and with the corrected mirror
   3.85 mV (2.62 mV at tt).

Couplings of the wider amplifier
   With the first stage at twice the current the amplifier grew, and the coupling report flagged
   new unequal pairs. The n-side Miller capacitor's plate came within 1.5 um of the side column
   that carries ph2, which coupled 0.6 fF into firstn against 0.06 fF into firstp; ph2 and vcm
   swapped columns, so the quiet vcm line runs next to the amplifier. The cmx track beside firstp
   on one side only (1.08 fF) was mended by moving ncm and its cascode to the middle of the nmos
   row, and the fold lines now both span the whole input pair. The fixed source's gate riser first
   left its bar 0.4 um from the firstn riser (2.5 fF against 0.6 fF), and now leaves from the bar's
   outer end. The report then shows no pair over 0.5 fF.

Kit PCell file removed under a concurrent draw
   The clean-clone CI run of 81bdf49 ended with a KLayout PCell error: ``NoFillerStack_code_pre.py``
   was not found in /tmp. The kit's PCell library writes that preprocessed module into the
   temporary folder and deletes it after loading, so two layouts drawn at once (the planted
   layout faults' copies) removed each other's file. Fix: each PCell run of ``layout/kit.py``
   gets a temporary folder of its own. The CI runs of 5435e9f and 45785c3 show no such error.

Output common-mode offset
   The amplifiers' outputs settled about 15 mV above vcm at tt. The CMFB's refresh sets cmg to vbn
   when the outputs sit at vcm, so the offset is the step in cmg that the top current needs. The
   top devices have only about 0.14 V across them, while the diode of the 3:2 common-mode mirror
   had its full gate voltage, and the mirror ran 11% under ratio. Fix: the diode is split into two
   halves, each with a cascode at xpcasp's density that holds its drain where topp and topn sit,
   and xncm is 0.74 um wide (from 0.72 um) for the sinks' 2% excess and the tail's 0.5% shortfall.
   The output common mode of ``ota_offset`` without mismatch moves from 15.10, 19.50, 17.82 and
   11.10 mV to 0.01, 0.66, -0.18 and -0.86 mV at tt, slow_cold, slow_hot and fast_hot (schematic,
   ``signoff sim`` of ``benches/blocks/mismatch.toml`` at af883f6; the cascodes alone gave 2.1 to
   3.6 mV). On the shielded layout the start-up row reads 2.62 mV at tt and 3.85 mV at slow_cold
   (``signoff sim`` of ``adc_ten``, commit e35c035), against 14.8 and 18.9 mV before. In the
   converter every amplifier now sits below vcm (S/H -3.85, stage one -1.24 and stage two
   -0.70 mV at slow_cold), while the block bench reads +0.66 mV there. The cause of that shift
   was not traced, and the start-up row was not run with mismatch.

   This build was backed out once (commits d5f48d3 to 61b1af8), because in its clean-clone CI
   run (commit 81bdf49) ``stage_one_ac`` found no operating point at tt, so the open-loop gain and
   both phase-margin rows gave no value there. The shielded layout alone did the same (``signoff
   sim`` of b50a1ac), and the corrected mirror alone did not. The bench's fix is in the entry on
   the loop bench's operating point on the shielded layout. In that run the common gain error was
   -0.038 to -0.034% at every corner, the start-up row 2.62 to 6.60 mV, sfdr 65.2 dB at worst,
   and exchange improvement 5.7 dB at tt, short of 10 dB because of stage one's settling error.

Model and logic
---------------

Model's block simulations
   The model takes its parameters from three short decks in ``benches/model/`` (capacitor ratios
   of two ``mdac`` instances, both stage loops with ``.noise``, and five comparators on an 8 mV
   staircase). The first cut took 143 to 171 CPU-s a run against the plan's 3 CPU-minutes, 137 s
   of it in the comparator staircase, which ran with the converter's 16 ns edge windows and a
   0.5 ns step ceiling. Fix: the comparator deck has its own 6 ns windows (a comparator and its kit
   buffers finish switching within 4 ns at slow_cold) and a 2 ns ceiling between them, which took
   the staircase from 137 to 67 CPU-s at tt with the same thresholds. The 20 runs of the
   ``sfdr`` row (four corners, the nominal run and four samples each) were then run once with
   ``signoff sim``, as the perturbed set that accepts the setting.

Settling in the model
   The model took both stages' settling error as e^(-t/tau) from the loop's AC crossover, which
   has no slewing and no memory of the previous residue: 264 ppm for stage one at slow_hot, while
   the drawn stage ends a step from an opposite residue 2971 ppm past its settled value there.
   Fix: stage one's error comes from ``stage_one_settle`` on the drawn stage at the corner,
   without mismatch, as the measured phase furthest from its settled residue. The nominal and
   mismatch runs of a corner share one run of it under a lock, which cost 781 CPU-s in the run
   that made it with eight simulations at once (``signoff sim`` of 846e09d at slow_hot), against
   60 to 64 CPU-s for the runs that read it.

Stage one's gain in the model
   The model built stage one's gain from a schematic mdac's capacitor ratios and a loop of
   ideal-placed units, so the drawn stage's gain error common to both exchange states never
   reached the sfdr and exchange-improvement rows, and both passed. Fix: stage one's gain G and
   DAC levels L(-1), L(0) and L(+1) in each exchange state come from ``benches/stage_one_gain.sp``
   on the drawn stage at the corner, shared by the corner's model runs like the settling
   simulation. On the layout of 38c70c2 the settled gain error common to both states was -0.211%
   at tt, -0.195% at slow_hot and -0.230% at fast_hot, exchange improvement fell from 8.9 to
   -11.8 dB, and sfdr was 66.3, 76.1 and 65.7 dB (``signoff sim`` of d5f48d3). At slow_hot the
   settling bench's overshoot of 2971 ppm offsets most of the static error. The shielded layout
   brings the common error to -0.036% at tt (summing-node coupling, above), and exchange
   improvement to 6.1 dB, short of 10 dB because of the +418 ppm settling error left. With the
   faster first stage (full-scale step from reset) the common error is -0.037% at tt and -0.036 to
   -0.039% at the other corners, and exchange improvement 17.1 dB (clean-clone CI run of 5435e9f).
   A first version of the bench with two inputs for every decision took 847 CPU-s at tt; the one
   used takes 635 CPU-s alone, with the gain from the two d = 0 inputs and each level from its own
   input.

Sample-and-hold kT/C in the model
   The model's first S/H noise was 102 uV at tt, against about 144 uV for four 100 fF units a
   side. Cause: the S/H capacitance was taken as twice a stage's sampled pair. Fix: it is taken
   at the size of stage one's measured pairs, which gives 144 uV.

Loop deck with MDAC cells
   The model's loop deck first used ``mdac`` instances as the feedback network, and its operating
   point did not finish within 300 s. Fix: the deck uses cap_cmim units in the flip-around
   arrangement with estimated loads (460 and 490 fF a side) and 20 fF of summing-node wiring.

Loop deck operating point with mismatch
   In that set, slow_cold samples 2 and 3 failed in the loop deck: its second operating point,
   after the common-mode path is moved to the amplifiers' own level, failed gmin and source
   stepping and the transient fallback, so no figure was printed. The other 18 runs finished.
   ``rshunt=1e12`` made both solve on slow_cold sample 2, but in the next set of 20 runs six
   other samples failed the same way (tt 4, slow_cold 4, slow_hot 4, fast_hot 1 to 3). Node sets
   on the outputs and summing nodes, with and without ``rshunt``, solved four of five failing
   samples each. Every nominal run solved in all three sets. Fix: the loop deck runs at the
   corner without mismatch, whose operating point solves, while the ratio and comparator decks
   keep the sample's mismatch. Mismatch moves an amplifier's gain by about 1 dB (82.1 dB for tt
   sample 4 against 81.5 dB nominal, 80.4 for slow_cold sample 2 against 79.2, 82.5 for fast_hot
   sample 2 against 81.7), which changes its gain error by a few tens of ppm, and the model has no
   amplifier offset. The 20 runs were run again with it.

Model against the transistors
   A first check of ``agreement_rms_lsb``,
   with the model's block simulations on the cells of the nominal ``adc_ten`` run at tt (commit
   445fa5e) and the ten inputs that run measured, gave 1.55 LSB against the 1 LSB row. The model's
   codes (49, 152, 255, 358, 460, 563, 665, 769, 871, 975) agree in the middle of the range and
   run up to 3 LSB wider than the transistors' (51 to 972) at the ends: the transistors' gain is
   1019.3 codes/V, the model's 1024.3.

   The transistor waves show the cause in stage one. Its first residue of conversion A, against
   the held S/H output and the decision, has a gain error of -0.24% on the input term and -0.27%
   on the DAC term (least squares over the ten inputs, residuals within 0.16 mV). That is a gain
   factor of about -0.21%, which exchange does not cancel, and a ratio error of about -0.06%,
   which it does. The S/H itself is within 0.05% of its input. ``stage_one_settle`` on the
   extracted layout shows the same error: its settled residue is 479.16 mV against the ideal
   480 mV, in both exchange states (-0.17%). The model's loop deck gives a gain factor of only
   -0.02% (81.5 dB of open-loop gain at beta 0.476), and stays at 81.3 dB with 0.2 V of
   differential output, so the missing error is not the amplifier's gain at large swing. The
   schematic MDAC bench saw residue errors under 0.1 mV, so the error comes with the drawn
   layout or the converter's surroundings. The largest couplings of the extracted stage one that
   could reach the residue are 5.2 fF from the CMFB sense node to out_p alone, 7.9 and 10.5 fF from
   the B inputs to out_p and out_n, and 3.1 fF between the summing nodes.

   That gain factor is real (design review, R15), but it was not what separated the codes. Cause:
   the conversions read vinp - vinn at the fall of track, after the S/H's early phase had
   sampled, when the input switches' charge kick was on the pins (-451.92 mV for the -450 mV
   source in ``adc_dc`` at tt, 300.86 mV for +300 mV). Given those readings the model converted
   wider than the transistors at both ends. Fix: the input is read while the S/H's early phase
   (track_e, now written by the whole-converter decks) is still above 90% of the supply, before
   its fall, and ``tests/test_codes.py`` holds a wave whose kick follows the instant. With
   ``signoff sim`` at tt on commit 259069d, ``adc_dc`` read -450.05, 0 and +300.04 mV (codes 51,
   512 and 819, error 1 LSB), and ``adc_ten`` read its ten inputs within 0.05 mV of the sources.
   Its model codes (51, 153, 256, 358, 460, 563, 665, 768, 870, 973) lie within one code of the
   transistors' (51, 154, 256, 358, 461, 563, 665, 767, 870, 972), 0.632 LSB rms against the
   1 LSB row, and the best-fit error fell from 0.69 to 0.45 LSB.

Logic bench
   The Verilator testbench drives the logic with the decisions of the converter's model, from
   seeded stage errors several times the blocks' own (1% ratio, 5 mV thresholds, 0.3 mV noise),
   so that d = 0, overrange and corrected codes all occur: 300 codes, exchange on and off in
   alternate frames. With ideal-stage decisions before the model was joined, and with the
   model's, it counted no failure. The planted fault (stage two's digits one place low) gave 287
   failures of 300. Two other slips tried on scratch copies were caught as well: ``exch_off``
   taken straight from the pin (28 enable mismatches) and stage one captured on the rising edge
   (288 code mismatches).

Flow
   The flow's SPEF escapes the brackets of the clock buffers that it names after ``din[0]``, so
   the parasitics reader left those nets unannotated (97 warnings in the flow's own report).
   Fix: the routed timing reads a copy without the escapes, and the bench fails if any driver
   other than the clock tree's dummy loads stays unannotated. This moved the worst setup slack
   from 2.09 to 1.98 ns. The platform's Liberty corners (1.08 V and 125 C, 1.32 V and -40 C) are
   wider than the converter's range, so the slacks carry that margin, and the power figure is
   at -40 C.
