Design review
=============

The plan was reviewed before any design work, from the specification, the
plan and the locked limits alone. A second reading of the plan added two
cases (S1 and S2). The first build was then read again and measured in
runs outside the project's benches (B1 to B6), and the plan of the second
stage was reviewed for faults between its parts (C1 to C5). The plan of the
third stage was reviewed (D1 to D5), and the drawn core was read again and
measured outside the project's benches (E1 to E7). The third stage was
measured again (F1 to F5) and the fourth stage's plan was reviewed (G1 to
G5). Each finding below held for the plan, and the
plan or the design was changed. The last column names the bench or check of
this project that covers it; rows and benches are those of
``signoff/picquad.toml``. Figures in the failing cases of R1 to R11 and S1
to S2 are the review's own estimates from the plan, and those of B1 to B6
come from the first build's schematic in runs outside the project's
benches. Figures in the fix column of B1 to C5 come from the CI run that
the README names, with the Gilbert core extracted, except where a row
names another source.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The comparator was strobed only in test mode, where the gates carry
       DC levels, so the sign test could never read a decision.
     - Blocking
     - A sense mode: with TEST low every TCLK high phase strobes the
       comparator, and its latched decision drives the DEC port.
     - ``sign`` bench, rows ``sign_decisions`` and
       ``sign_decisions_mismatch``
   * - R2
     - The quad current is the small difference of two ratioed currents, so
       a plain diode bias left it 20 to 50% low at a corner.
     - Blocking
     - The bias sets ``vrf_cm`` with a replica half-cell at the core's own
       voltages, and the bleed sources are cascoded.
     - ``gain`` bench prints ``iq_ua`` at every corner; ``headroom`` bench
   * - R3
     - The conductance and capacitance at the quad source node cost 1.4 to
       1.8 dB that the gain budget had left out.
     - Blocking
     - The node is budgeted, the pair is longer than minimum and the bleed
       is cascoded. The quad length and the LO swing at its gates were set
       by simulation (see the design notes).
     - ``gain`` bench, rows ``gain_typical`` and ``gain``
   * - R4
     - The standing-current rule had no margin at the slow corner, where
       the pair's gm rises with cold.
     - Blocking
     - k of about 1.15 at the typical corner and a row on k itself.
     - ``headroom`` bench, rows ``quad_standing_current`` at every corner
   * - R5
     - The conducting quad gate lifts the quad sources, so the quad leaves
       saturation at the slow-corner compression point.
     - Margin
     - The stack is budgeted with the LO applied, and the LO swing at the
       quad gates is reduced by the coupling divider.
     - ``p1db`` bench prints ``quad_vds_min_mv`` at -12 dBm
   * - R6
     - A model built from DC sweeps alone misses about 1 dB at 3.1 GHz.
     - Blocking (model)
     - The model will carry the quad-source pole, the coupling divider, the
       lowpass and the buffer.
     - Not built yet; listed in ``signoff/pending``
   * - R7
     - A frozen-quad noise run counts the RF gate resistors at baseband
       gain.
     - Margin (stretch row)
     - Sources ahead of the quad are read at n fLO +- 1 MHz (n = 1, 3, 5)
       with weight (2/(n pi))^2, sources after it at 1 MHz.
     - ``noise`` bench and ``measure/noise.py``
   * - R8
     - Planted faults rerun their rows at every corner, and a fault on a
       sampled row would add over 100 CPU minutes.
     - CI time
     - The circuit fault is aimed at ``gain_typical``, which has no
       samples. The sign test runs both phases in one transient.
     - ``[[fault]]`` in ``signoff/picquad.toml``; CI times in the README
   * - R9
     - Lowpass figures were given at the typical corner only.
     - Cosmetic
     - Corner values are stated in the datasheet.
     - ``gain`` bench at every corner
   * - R10
     - The buffer output at the fast corner sits near 1.15 V, not 1.45 V.
     - Cosmetic
     - The comparator is designed for inputs from 0.5 to 1.3 V (1.3 V at
       the slow corner only during start-up, see B4).
     - ``sign`` and ``selftest`` benches at every corner
   * - R11
     - A 1 um wide load alone gives about 10 mV of output offset sigma.
     - Margin
     - The loads are 4 um wide.
     - ``sign`` bench over 30 mismatch samples
   * - S1
     - No row held the quad standing current, and replica-to-core mismatch
       can take k below 1 at the -12 dBm peak while every other row passes.
     - Blocking
     - The replica is one eighth of a half-cell, and the project adds a row
       on k at -12 dBm at every corner and over 30 fixed-seed samples.
     - ``headroom`` bench, rows ``quad_standing_current`` and
       ``quad_standing_current_mismatch``
   * - S2
     - A repeated self-test without TRST_N could return the previous run's
       PASS.
     - Blocking (production test)
     - TEST low clears the sequence, SIG, PASS and DONE at once, even with
       TCLK stopped, and every rise of TEST starts a new run.
     - ``logic`` bench (rerun without reset, clear with TCLK stopped)
   * - B1
     - Every bench measured a circuit still starting up: ``vlo_cm`` was
       charged by 10 uA through 25 kohm into 3.6 pF and crept for about
       1 us at the slow corner, and the gain read 1.1 dB low there.
     - Every figure
     - ``vlo_cm`` is fed 40 uA through 6 kohm with less decoupling, the gate
       bias resistors are 5 kohm, and a follower in the bias charges
       ``vrf_cm`` while the replica pair is off. Every transient bench
       checks that what it reads has settled and fails otherwise.
     - ``gain`` bench prints ``startup_ns`` (row ``startup``); settling checks
       in the ``gain``, ``p1db``, ``sign`` and ``selftest`` benches
   * - B2
     - At ss, 1.62 V and 85 C with passives low the settled gain was
       10.5 dB, and no corner held that point.
     - Blocks ``gain`` once extracted
     - The corner ``slow_hot`` holds it. The quad is shorter (L 0.15) for
       less capacitance at its source, the quad current is about 16% lower
       and the loads 22% larger than the first build's, and the drawn core
       keeps its quad-source wiring short. The extracted core gives
       10.43 dB at ``slow_hot``; the 11 dB aimed at on the schematic was not
       reached (see the design notes' attempts).
     - every row at ``slow_hot``
   * - B3
     - The RF path lagged the LO path by about 45 degrees at 3.0 GHz, so the
       in-phase output was 3 dB below its best.
     - Halves the correlation
     - A resistor in each LO line delays the LO with the coupling capacitor
       and the quad gates; the shorter quad takes some lag out of the RF
       path.
     - ``sign`` bench prints ``skew_deg`` (row ``skew``, two-sided)
   * - B4
     - The comparator took 17 to 35 ns to decide at the slow corner with a
       0.9 V common mode.
     - Erodes the sign rows
     - Low-threshold input pair and latch PMOS, a wider tail switch. It
       decides in under 3 ns from 0.5 to 1.3 V at every corner but the slow
       one at 1.3 V (the comparator's block bench, schematic), which the
       buffer output reaches only during start-up.
     - ``skew`` bench prints ``decision_ns`` (row ``decision_time``); the
       comparator's block bench outside CI
   * - B5
     - The test block steered currents into the gate bias resistors instead
       of applying divider levels through transmission gates.
     - Specification
     - Transmission-gate muxes apply divider taps to the four gates; the
       dividers hang from test-only copies of ``vrf_cm`` and ``vlo_cm``.
     - ``selftest`` bench at every corner and both ends of the temperature
       range; ``testcopy_loop`` bench for the copies' stability
   * - B6
     - res_high_po was drawn 4 um and 1 um wide, widths that the kit does
       not characterise.
     - Blocks a faithful layout
     - Every res_high_po is 0.69, 1.41 or 5.73 um wide.
     - The netlists; LVS of the drawn core
   * - C1
     - The benches read I_Q and k from core devices by instance name, which
       a flat extraction renumbers, and the noise script picked its sources
       by name.
     - Blocks sign-off
     - Currents come from the loads' drops over bench resistors of the same
       size; the noise script takes the core's sources ahead of the quad
       from the netlist's connections and fails when a name matches nothing.
     - ``gain``, ``headroom`` and ``noise`` benches on the extracted core
   * - C2
     - The bleed cascodes' bodies on their own sources could not share one
       n-well with the bleed sources.
     - Blocks LVS
     - The cascodes' bodies are on VDD, in the core and in the bias's
       replicas, and ``vbpc`` follows from a diode with the same body.
     - LVS of the drawn core
   * - C3
     - Gain at ``slow_hot`` bought with load drop would cost the slow
       corner's quad headroom.
     - Erodes ``p1db`` at slow
     - The load drop at slow rises only from 0.74 to 0.78 V (the CI run's
       I_Q with the loads' value at that corner), and the least
       quad VDS at -12 dBm there is 107 mV. Most of the gain comes from the
       quad-source node and a lower quad current against larger loads, with
       k at least 1.09 at every corner and temperature end.
     - ``p1db`` bench prints ``quad_vds_min_mv``; ``headroom`` bench
   * - C4
     - A signed skew against a lone maximum fails a centred design.
     - Blocks the skew row
     - The skew row is two-sided, from -20 to +20 degrees.
     - ``sign`` bench at every corner
   * - C5
     - Divider taps would push current into ``vrf_cm`` and ``vlo_cm``
       through the gate bias resistors.
     - Blocks the self-test rows
     - Transmission gates open the gate bias resistors at their far ends in
       test mode, and the dividers hang from test-only copies.
     - ``selftest`` bench prints how far ``vrf_cm``, ``vlo_cm`` and I_Q move
       when TEST rises
   * - D1
     - The model left out the quad's output conductance during crossover,
       about 1.8 dB at slow_hot.
     - Blocks ``model_agreement``
     - The model reads G(v) from a current pushed into ``op`` and ``on`` in
       its LO sweep, and the output resistance with the LO running from a
       short core transient, which it puts across the loads.
     - ``model`` bench at every corner: ``gain_error_db`` and each term
   * - D2
     - The model fault as first planned was caught by no row.
     - Leaves the model fault open
     - The project rows ``model_gain`` and ``model_gain_typical`` hold
       ``model.gain_db`` to 10 dB and, at tt, to 12 dB, and the fault draws
       C2 of the lowpass ten times too large.
     - ``[[fault]]`` on ``model_gain_typical``
   * - D3
     - The stage added 7 to 10 minutes to a CI already over its aim.
     - Erodes the CI time
     - The p1db and sign benches start from the operating point, the sign
       bench's record is 450 ns in place of 750 ns and the p1db bench's
       900 ns in place of 1200 ns, the model's transistor run is 120 ns and
       the flow runs on one core.
     - CI wall time and each bench's CPU time in the README
   * - D4
     - A DC sweep of the pair transfer with the loads in place compresses
       early.
     - Wrong figure
     - The sweep holds ``op`` and ``on`` by sources that read the current.
       The model's P1dB still reads 1.3 dB optimistic at tt, which is listed
       as open.
     - ``model.p1db_dbm`` beside ``p1db.p1db_dbm``
   * - D5
     - The offset sigma counted the bleed's mismatch directly.
     - Wrong figure
     - Pair and bleed imbalance enter only through the quad's duty error.
     - ``model.offset_sigma_mv`` beside the sign bench's 30 samples
   * - E1
     - The gain fell to 8.51 dB at ff, 1.62 V, 85 C, passives high.
     - Blocks the gain row
     - The corner ``fast_low_supply`` is in both limit files. The LO delay
       is split in two poles, so the quad gates see more LO for the same
       delay, and the quad current is 19% lower, with k held by the
       resistance-extracted configuration. The design notes give each
       attempt.
     - Every row at ``fast_low_supply``; ``make crossings``
   * - E2
     - The gain followed the LO drive (-1.43 and +0.70 dB at 0.6 and
       1.0 V peak-to-peak).
     - Erodes gain over LO tolerance
     - The two-pole LO delay gives -0.88 and +0.38 dB. The aim of 0.5 dB for
       a weak LO is listed as open.
     - Stretch rows ``gain_lo_low`` and ``gain_lo_high``
   * - E3
     - Wiring resistance in the degeneration path took the quad current
       31% low with resistance extracted.
     - Blocks the gain row
     - Via arrays and met2 plates bring it to 6.1 ohm a side, and the
       replica's degeneration is lengthened to match. The aim of 1 ohm is
       listed as open.
     - ``signoff/gilbert_core_rc.toml`` (k at every corner);
       ``make core-rc-gain``
   * - E4
     - Single cuts and a narrow supply entry exceeded the kit's current
       limits.
     - Reliability
     - Every cut array and strap is sized from its current in the layout
       script.
     - ``tests/test_layout.py``
   * - E5
     - The comparator resolved a sub-millivolt input to one side at the
       fast corner.
     - Erodes sign margin
     - Reproduced by the pulse-stream bench (finding F5 of the third
       stage's review): between pulses the output at the strobe is only
       the last pulse's tail, 0.04 mV at fast, below the comparator's own
       offset. The comparator now averages its input over about 10 ns
       with an RC filter, and sees 17 to 31 mV at the strobe.
     - Row ``pulse_bits`` at every corner; ``comparator_resolve`` block
       bench (``make blocks``)
   * - E6
     - The output common mode follows the supply.
     - Datasheet
     - The datasheet states the supply rejection, with the differential
       figure over 30 mismatch samples.
     - ``supply`` bench of the datasheet configuration
   * - E7
     - The benches' LO ran at 3.00001 GHz, so the skew read high.
     - Wrong figure
     - Every bench writes the period and high time exactly, and the LO
       delay was sized again.
     - ``skew`` bench's ``skew_deg`` at every corner; ``model.skew_deg``
   * - F2
     - CI would not finish on a 2-core machine: the clean-clone run used
       about 13,000 CPU s, and the core configuration's gain bench repeated
       the whole circuit's gain run.
     - Blocks landing on a small machine
     - A budget of 10,000 CPU s for the whole ``.ci/run``. The core
       configuration's gain bench and the LO-drive runs start from the
       operating point, the sign bench keeps its two strobes, the skew has a
       bench without the mismatch samples, and the p1db bench keeps seven
       levels. The LO is a trapezoid without breakpoints, the decks keep
       trtol at 7 beside the logic's bridges, the p1db bench takes 20 ps
       steps and the faults rerun one corner where a row allows. The
       fresh-clone run of commit 9a491ae measured 5,828 CPU s and 18
       minutes on 8 cores, that of e966322 13,360 s on a busier machine.
     - The Makefile's CPU sum and wall time; the README's run times
   * - G4
     - The run-time plan counted savings that were already spent.
     - Misses the 30-minute aim and CI's limit on 2 cores
     - The savings are measured in time points at tt before and after each
       change, and the Makefile prints the CPU of every run and of each
       ``signoff run``, so the budget is read from the run and not planned.
     - The Makefile's CPU sum and wall time; the README's run times
   * - F1
     - The gain row held only on the extraction that hides the wiring:
       9.23 dB with resistance extracted at fast_low_supply.
     - Blocks the gain row on the drawn core
     - The replica's degeneration is drawn in the core with heads of the
       same construction, the body is shorter by the heads' share, and the
       load current is read over the load's own resistance. The
       resistance-extracted gain reads 10.00 and 10.38 dB at
       fast_low_supply and slow_hot (op-start deck, design notes). I_Q
       agrees within 3.4 to 5.4%, so slow and slow_hot miss the 5% aim,
       listed as open.
     - ``signoff/gilbert_core_rc.toml`` (k and I_Q at every corner, both
       ranges, and over 30 samples); ``make core-rc-gain``; row
       ``gain_rc_margin``
   * - F3
     - The model's configuration said every term came from DC sweeps.
     - Wrong text
     - The comment names the two transient terms, and the model bench
       prints the gain from the DC-derived terms alone and its error.
     - ``model.gain_dc_error_db`` (stretch row ``model_dc_agreement``)
   * - F4
     - The model's IIP3 read 3 to 7 dB above the transistors'.
     - The IIP3 row judged a wrong figure
     - The quad source node's moving pole and the outputs' compression
       with the LO running are in the model; it reads within 0.23 dB of a
       two-tone transistor bench at tt and fast_low_supply.
     - ``two_tone`` bench, rows ``two_tone_iip3`` and ``model_iip3_error``
   * - F5
     - A pulse stream gave one decision at the fast corner.
     - Erodes the sense mode's decision
     - See E5: the comparator averages its input, 8 of 8 bits at every
       corner.
     - ``pulse`` bench, row ``pulse_bits``
   * - G1
     - The replica could not halve the quad current by switching its
       mirror.
     - Blocks the second range's rows
     - The replica has the second bleed section's copy, and a copy of it
       is mirrored out of ``vrf_cm``, so the replica quad carries less by
       what the section adds and no switch sits in the pair's path.
     - Rows ``quad_standing_current_high`` (resistance extracted) and
       ``gain_high``
   * - G2
     - The gap between the extractions doubles in share in the second
       range.
     - Blocks gain_high or p1db_high at a corner
     - The degeneration gap is closed; the bleed's gap remains and is 15
       to 26% of the second range's quad current (design notes), listed as
       open.
     - ``signoff/gilbert_core_rc.toml`` row ``quad_standing_current_high``
   * - G3
     - Heads below 1 ohm could not be drawn at a sensible size.
     - The route to the gain row could not be drawn
     - The heads are booked in the degeneration: the solved wiring gives
       about 10 ohm of heads and 1.0 ohm of metal, vias and diffusion
       contacts a side.
     - ``signoff/gilbert_core_rc.toml``; ``make core-rc-gain``
   * - G5
     - The self-test could not see the range or a switch that fails.
     - Production test misses both switches
     - The selftest bench reads the DC output difference in state 00 in
       both ranges; row ``test_gain_step`` holds it at 4 dB. A stuck-off
       second section is caught there, but a stuck-open load shunt is not
       at tt (design notes); that fault is caught by ``p1db`` and the
       test gap is open.
     - Row ``test_gain_step``; faults ``bleed_section_off`` and
       ``load_shunt_open``
   * - H1
     - GSEL and the bias's buffered copy ``gsel`` were one node: a latch
       that a logic cell could not set.
     - Blocking
     - The copy is ``gsel_buf``; GSEL drives only XMgi1 and XMgi2.
     - ``gsel_drive`` bench; row ``p1db_gsel_cell_typical``
