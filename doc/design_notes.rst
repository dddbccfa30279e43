Design notes
============

Each note records a design failure met while building Picquad, with its
cause and fix. Figures are from runs of ``signoff sim`` or of plain ngspice
at the corner named, outside CI. Up to the second stage they are from the
schematic. From the second stage on, a note says where the Gilbert core
was simulated from its extraction; every other figure there is from the
schematic, and the comparator's and the test block's come from their own
block benches or the selftest bench.

Core and bias
-------------

First core gave 9.8 dB
   The first sizes (pair W 120 L 0.35, quad W 16 L 0.15, 1.16 kohm loads,
   2 pF coupling on every gate) gave 9.8 dB at the buffer at the typical
   corner against about 13 dB planned. A breakdown of the run showed 1.1 dB
   in the input divider, 1.0 dB at the quad source node, and a commutation
   factor of 0.49 in place of 2/pi. Driving the quad alone with ideal
   currents gave 0.57, so the rest came from the quad's own output
   resistance against the loads. The pair went to L 0.25 (W 96, 36 ohm
   degeneration) for less gate capacitance, the RF coupling to 3 pF, the
   quad to W 64 L 0.25 for output resistance, and the loads to 1.36 kohm
   (0.75 V drop). The gain rose to 12.5 dB.

A full LO swing at the quad gates costs gain
   With 2 pF on the LO gates the gain was 11.7 dB, with 4 pF 11.3 dB and
   with 6 pF 10.5 dB. The conducting gate lifts the quad sources with it
   and squeezes the quad's VDS against the load drop (the review's finding
   R5). The LO coupling is now 0.9 pF, which passes about two thirds of the
   LO, and the gain is 12.6 dB in the same run.

ngspice stopped on a PMOS mirror
   ``Fatal: Vsat ... is not positive`` came from pfet_01v8 fingers of 2 um
   at L 2 (bin pshort_model.20). The mirror fingers are now 3 um.

PMOS mirror currents 10% low
   Mirror devices with other finger widths than their diode carried up to
   12% less current. The mirrors now use one finger width.

vtp had no headroom at the slow corner
   The test-current reference, pfet_01v8 W 2 L 4 at 5 uA, needed 1.61 V of
   gate drive at ss, 1.62 V and -40 C, which left its NMOS sink in triode.
   It is now W 8 L 1.

The comparator output was shorted to DEC
   SPICE node names ignore case, so the top's net ``dec`` and its port
   ``DEC`` were one node, and the comparator fought the logic's output
   bridge. The self-test failed with two signature errors. The net is now
   ``comp_dec`` and the logic's port ``dec_in``.

Test levels collapsed the bias at the slow corner
   The first testmux hung resistor dividers from ``vrf_cm`` and ``vlo_cm``
   with matched source and sink currents. At ss, 1.62 V and -40 C the LO
   source mirror ran out of headroom, the sink pulled ``vlo_cm`` from about
   1.2 V to 0.57 V, and the output in test mode fell to 16 mV. The testmux
   now steers a source current into one gate's 15 kohm bias resistor and a
   sink current out of the other, so the common mode stays at the bias
   node. The test-mode output is now 271 mV at tt and 280 mV at slow.

Comparator and testmux
----------------------

pfet_01v8 threshold
   A long pfet_01v8 has a threshold near 1 V. The first comparator input
   pair (W 12 L 1) starved at a 0.9 V common mode, so the pair is W 80
   L 0.15 with the same area for matching.

Slow latch
   With L 0.25 PMOS and L 0.5 NMOS the latch did not regenerate within a
   50 ns strobe at the slow corner with a 0.9 V common mode. L 0.15 latch
   devices fixed it, with a 35 ns delay at 0.9 V and 2.1 ns at 0.6 V.

The comparator did not resolve at 1.2 V and the slow corner
   At ss, 1.62 V and -40 C the first input pair had 0.42 V of gate drive
   at a 1.2 V common mode and the latch stayed unresolved for the whole
   strobe. The redesign of the second stage (below) resolves 2 mV there in
   12 ns; 1.3 V at that corner is still out of reach.

Self-test logic
---------------

Input bridge thresholds
   Input bridges with separate low and high thresholds passed x to Icarus
   during an edge, and a clock that passed 0-x-1 gave two rising edges. The
   bridges use one threshold at half the supply.

Time reversal in Icarus
   With 1 ps resolution ngspice backed up by a few ps around the strobes
   and the co-simulation stopped. The RTL timescale is 1 ns/1 ns and the
   selftest bench caps its step at 1 ns.

A false unknown from Icarus
   Icarus 13's ``$isunknown`` returned 1 for a concatenation whose bits
   were all known. The logic bench uses a reduction XOR instead.

Reset held from time zero
   A reset that is low from time zero has no edge, so flip-flops stayed x
   until a clock edge. The selftest bench runs TCLK during reset, and the
   logic bench checks a second copy held in reset from time zero.

Benches
-------

The gain bench took 9 minutes
   With a 2 ps step the 440 ns power-up transient of the whole circuit took
   8.5 CPU minutes. A 10 ps step gave the same gain within 0.03 dB on the
   core and cut the bench to about 2 minutes.

The first p1db level read 3 dB low
   The sweep started its first level at 250 ns, before the RF gates had
   settled through their 15 kohm bias resistors, and read 9.6 dB where the
   next levels read 12.5 dB. The sweep now starts at 350 ns, as the gain
   bench measures.

The planted fault gave no figure
   The slipped degeneration value turns the core off, and the gain script
   refused the 0.9 nV output as too small to measure, so the fault could not
   be caught. A faint output is a real loss of gain: the script now measures
   any output above 1 pV and still refuses a flat one.

A bias loop figure that misread settling
   The first stability bench stepped a current into ``vrf_cm`` and read the
   overshoot. At the slow corner it read 88% from a slow settling tail of
   the RF gate networks, not from ringing. The bench now reads the peaking of
   the impedance at ``vrf_cm``, which is 0 dB at every corner. With the
   decoupling capacitors shrunk to 1 um squares in a copy, it read 1.2 dB.

A measure after linearize voided every sign run
   The sign bench read the supply with ``meas`` after ``linearize``, which
   leaves a plot without that vector. ngspice reported an error, which
   voids a run, so a first set of 31 runs gave nothing. The sign script
   takes the supply from the corner instead.

ngspice control pitfalls
   ``meas`` refuses an expression such as ``v(a)-v(b)``, so the p1db bench
   makes each quad VDS a vector first. ``$f.dat`` reads as a variable named
   ``f.dat``, so the noise bench writes files without an extension. Vectors
   of one ``op`` are gone after the next, so the headroom bench carries its
   first figures in variables. ``rusage cputime`` prints nothing; the
   benches use ``rusage time``.

A skipped test
   The logic tests skipped themselves when ngspice or Icarus was missing,
   which would have hidden a broken machine. A missing tool now fails a
   test of its own.

The Makefile's pending target was mangled
   An edit that inserted the ``blocks`` target also matched text inside the
   ``pending`` recipe, and the recipe became a broken shell line. The clean
   clone's CI run showed it through make's warnings before it reached the
   pending list; the recipe was restored and CI was run again.

Second stage: start-up
----------------------

Every bench read a circuit that was still starting
   ``vlo_cm`` was charged by a 10 uA mirror through 25 kohm into its
   decoupling and the LO coupling capacitors, and the RF gates followed
   ``vrf_cm`` through 15 kohm into 3 pF. The gain at the slow corner rose
   from 12.49 dB at 400 ns to 13.55 dB at 800 ns. ``vlo_cm`` is now fed
   40 uA through 6 kohm with 0.45 pF of decoupling, and the gate bias
   resistors are 5 kohm. The start-up time, by the gain bench's rule, fell
   from 350 to 210 ns at tt and from 420 to 280 ns at slow (schematic,
   ``signoff sim`` of an exploration deck).

``vrf_cm`` slewed for 160 ns at the slow corner
   With the faster ``vlo_cm`` the remaining delay was ``vrf_cm`` itself:
   70 uA charged about 11 pF (its decoupling and the gate networks) at
   5 mV/ns, and the core drew no current until ``vrf_cm`` passed 0.88 V.
   A follower from VDD to ``vrf_cm``, whose gate is the replica's pair
   drain, now charges the node while the replica pair is off and is cut
   off once that drain falls to the quad source. The start-up time fell to
   140 ns at tt and 210 ns at slow, in the same exploration runs.

The settling checks failed while the comparator strobed
   The sign bench first compared 10 ns averages at 360 and 410 ns, with
   TCLK running. The first window fell in a strobe and the second did not,
   and the comparator's kickback moved the output common mode by 0.6% at
   the slow corner. TCLK now starts at the first strobe that is read.

The slow corner settles to 0.1% later than to 0.1 dB
   With TCLK still, the load current at the slow corner still moved 0.8%
   between 360 and 420 ns, although the gain was within 0.1 dB from
   280 ns. The sign and p1db benches now read from 520 ns and 510 ns, as
   the gain bench does.

Second stage: gain, skew and the drawn core
-------------------------------------------

The power read 1.7 mW high
   The gain bench's first load-current sense resistors hung from the
   supply source, whose current is the power. They now hang from a copy of
   the supply.

The noise script dropped the RF source resistors
   Its pattern for a resistor's total took the leading ``r`` of a top-level
   name as part of ``onoise_r``, so ``rrfp`` became ``rfp`` and the prefix
   ``rrf`` matched nothing, silently. The source resistors were read at
   baseband gain. The pattern now reads both forms, and every name given to
   the script must match a source or the script fails.

The extraction renumbers the core's devices
   The noise script picked the core's sources ahead of the quad by
   instance name. It now reads the core's subcircuit from the run's
   netlist and takes every device that touches neither output net as
   ahead of the quad. A load drawn as two strips left the upper strip on
   an inner net, which counted as ahead; the output nets now grow through
   resistors first.

The drawn loads extracted 7% high
   Each load is drawn as two strips 11 um long in series, and each strip
   has its own heads, so the extraction gave 1382 ohm against 1293 ohm for
   one strip of the same total length. The schematic now writes each load
   as the two strips that are drawn.

The drawn core lost 0.7 dB at slow_hot
   With the first drawing the extracted core gave 9.15 dB at slow_hot
   against 9.87 dB for its schematic. The wiring added about 45 fF to each
   quad source, much of it coupling to the degeneration, the cascode drains
   and the outputs. The cascodes, 80 um wide and sharing the bleed
   sources' diffusion, became separate 24 um devices in the same n-well,
   and the quad-source routes were shortened and moved away from the other
   nets. The wiring on each quad source fell to 27 fF.

An LO delay resistor costs gain
   A 520 ohm resistor in each LO line brought the skew to 12.8 degrees at
   tt and 20.5 degrees at slow_hot on the first drawing, and cost 1.3 dB of
   gain at slow_hot against a line without it (9.15 against 10.44 dB,
   extracted). The delay slows the LO edges at the quad gates as well as
   delaying them.

The first drawing failed its checks
   The n-well was not joined to VDD, because the tap contacts sat 0.01 um
   from the tap's edge; one centred column fixed it. Local interconnect
   stopped 0.045 um past the end contacts (li.5), contacts at the gate-bar
   ends lacked metal enclosure (m1.4), and via arrays sat too close to
   metal edges (m2.4). A sign slip put the output verticals on the wrong
   sides, so LVS found ten NMOS nets for six. The second quad row was more
   than 15 um from a substrate tap (Magic's LU.2), so a tap strip now runs
   between the pair and the quad. A pattern meant as ABAB then its mirror
   came out ABABABAB, because the mirror swapped the halves as well as
   reversing them. Opening the source metal under other nets' tracks left
   some contacts outside the strip's local interconnect (ct.4). Each was
   fixed in the script, which is clean in both DRC decks and matches in
   LVS.

The wire estimates failed LVS
   The schematic's ``Cw_`` capacitors are ideal elements that no layout
   draws, and the LVS check refused them. The core's schematic carries
   none now; the benches simulate its extraction.

Second stage: comparator
------------------------

The comparator decided in 21 to 29 ns at the slow corner
   At ss, 1.62 V and -40 C, with a 0.9 V common mode, the standard-threshold
   input pair had little gate drive. The pair is now pfet_01v8_lvt,
   300 um long-channel fingers for matching (the low-threshold device's
   mismatch coefficient is twice the standard one's), with a wider tail
   switch and low-threshold latch PMOS. It decides within 2.8 ns from 0.5
   to 1.3 V at every corner but the slow one at 1.3 V, with 1.87 mV offset
   sigma over 30 samples (schematic, the comparator's block bench).

A tail switch that limits current was slow at a high common mode
   A w=2 l=0.5 tail took 8.9 ns at 1.1 V and the slow corner, because the
   pair runs in weak inversion there and the tail's drop costs a factor of
   e in current for every 26 mV. The tail is w=8 l=0.15; a w=24 tail was
   faster still but gave 5.6 mV offset sigma at 0.6 V.

Low-threshold latch PMOS leaked
   At l=0.35 they leaked 1.2 uA with the clock held high at the fast
   corner. At l=0.5 the idle current is 97 nA.

The block bench hid missed decisions
   It timed only the decisions that followed a correct one, so at the slow
   corner it printed 35 ns while 3 of 8 decisions were wrong, and it read
   a low ``dec`` a few microvolts below zero as no decision. A missed or
   unverified decision now counts as the whole strobe, the decision count
   is a row of its own, and ``dec`` is compared with a quarter of the
   supply.

The idle current read a settling node
   It was averaged over 13 ns between strobes, while the floating tail
   node still settled. The bench now holds the clock low, then high, and
   reads the current at the end of each hold.

Second stage: test block
------------------------

The first test-only copy sat 13 mV above ``vrf_cm``
   It was a follower with its drain on VDD and a matched device in a
   fixed-current divider, so the two devices saw 1 V of different drain
   voltage, and I_Q rose 27% in test mode. Each copy is now a one-stage
   buffer with a mirror load and L 4, within 3.4 mV at every corner.

The fixed-current copy's taps settled too slowly
   Its mid tap had about 7 kohm behind weak switches, so the taps settled
   with 100 ns time constants and the third strobe's input moved 2.5% at
   tt. The feedback buffer holds the mid tap at low impedance.

Transmission gates near 0.9 V were weak at the slow corner
   At 1.62 V and -40 C standard and low-threshold gates near 0.9 V gave
   26 to 130 kohm um, and OUTP still moved 0.18% before a strobe. The
   gates are now a native NMOS with a low-threshold PMOS, about 2.5 kohm at
   w=1 at every corner.

nfet_03v3_nvt at L 1 had no model
   The kit bins that device at L 0.5, 0.6 and 0.8 um only; the switches use
   0.5.

The copy loop's first stability estimates misread
   A second crossing of an estimated loop gain of one above 250 MHz came
   from the pair's gate capacitance passing the input straight to the mid
   tap, not from the loop; every crossing is now judged by its distance
   from -180 degrees. The taps and gates peaked when only the mid tap was
   loaded, with the loop well damped, so the mid tap's transfer is the
   stability figure. In ngspice's control language ``>`` and ``<`` in a
   ``let`` redirect output, and vectors of one ``ac`` are gone after the
   next, so the bench uses ``gt`` and ``lt`` and keeps its worst figures in
   variables.

Second stage: attempts on the gain at slow_hot
----------------------------------------------

The corner slow_hot (ss, 1.62 V, 85 C, resistors and capacitors low) has
the least gain, because the loads are 12% low and the pair's gm falls with
heat. The project aimed at 11 dB there on the schematic, so that the drawn
core keeps the specification's 10 dB with margin. Each attempt below was
run with ``signoff sim`` of the gain bench at slow_hot; the first two on the
schematic with the first drawing's sizes, the rest on the extracted core.

1. A shorter quad (W 40, L 0.15 in place of W 64, L 0.25) for less gate
   capacitance at the quad source: 10.19 to 10.58 dB.
2. A quad current 10% lower (the replica is one part in 7.2 of a half-cell
   in place of one in 8) with loads 11% larger, so the load drop stays: to
   11.06 dB. The quad standing current k fell to 1.13 at slow and 1.06 at
   slow_hot and -40 C, so the quad current cannot fall further.
3. The LO delay that the skew needs (see below) cost 1.3 dB with the first
   drawing (9.15 dB extracted). Separate, narrower cascodes and shorter
   quad-source routes gave back 0.3 dB (9.45 dB).
4. Loads 16% longer, using the slow corner's headroom (its least quad VDS
   at -12 dBm stays above 100 mV): 10.43 dB extracted.
5. RF coupling capacitors of 5 pF in place of 3 pF gave 0.2 to 0.3 dB more,
   but the gate networks then settled too slowly for the benches' 0.1%
   check at the slow corner, even with 2.5 kohm gate resistors, and the
   change was not kept.

The aim of 11 dB on the schematic is not reached; the extracted core gives
10.43 dB at slow_hot (see the README for the sign-off run's figures), which
meets the specification's 10 dB with 0.4 dB of margin. Holding the load
drop across corners with the bias was weighed and not built: the gain at
slow_hot depends on the loads' resistance there, not on the drop, and a
quad current that follows the resistors would take k below 1 at the slow
corner.

Second stage: attempts on the RF-to-LO skew
-------------------------------------------

The skew was 47 degrees at tt on the first build (the RF path lagging), and
the row holds it between -20 and +20 degrees at every corner. Each attempt
was run with an exploration deck like the sign bench at tt, and at
slow_hot, where the lag is largest.

1. Bleed cascodes of 30 um in place of 80 um: 47.4 to 45.9 degrees at tt.
2. The shorter quad of the gain's first attempt: 42.7 degrees at tt. The
   quad's own gate capacitance is only part of the node's, so neither cut
   reaches 20 degrees.
3. A res_generic_po resistor in each LO line, which with the coupling
   capacitor and the quad gates delays the LO: 180 ohm gave 31 degrees,
   420 ohm 15 degrees and 625 ohm 2.6 degrees at tt (first drawing,
   schematic core). With the drawn core and its separate cascodes, 350 ohm
   gave 27.4 degrees at slow_hot and 520 ohm 16.8 degrees, so the resistor
   is 520 ohm, sized at slow_hot, where the resistors are low and the quad
   slowest. The skew is then 9 to 17 degrees at every corner.

The logic tests lost their stand-in's nets
   The selftest bench now reads ``vrf_cm``, ``vlo_cm``, the gates and the
   core's outputs, and senses the load current through a kit resistor. The
   logic tests run that bench on a logic-only stand-in of the top, which
   had none of those nets and no kit models, so ngspice stopped on every
   case. The stand-in now holds those nets at fixed levels and defines a
   plain resistor under the kit resistor's name, and the cases follow the
   bench's new reset and TEST times.

The planted circuit fault no longer reached the benches
   The first stage's fault lengthened the core's degeneration in its
   schematic. Once the benches simulate the core's extraction, a change to
   the core's schematic moves no figure. The fault was first moved to the
   bias's replica, which stays a schematic, and the CI run read -54.1 dB for
   ``gain_typical`` with it. LVS, it then turned out, does compare the
   resistors' sizes, so the first stage's slip in the core's schematic is
   planted again and caught by LVS of the drawn core; both faults are kept.

CI takes about 40 minutes
   The drawn core is 106 devices, every finger and dummy apart, and 90
   capacitors, against 16 devices in the schematic, and each transient of
   the whole circuit costs about twice as much CPU time a nanosecond. The
   sign bench also runs 100 ns longer so that the slow corner settles. The
   sign bench's step was raised from 10 to 20 ps, which changed the margin by
   0.5% and the skew by 0.1 degree at tt and saved a quarter of its time.
   The whole sign-off still took 2328 to 2557 s on 8 cores in two CI runs,
   against an aim of 25 minutes.

Third stage: gain over the whole range
--------------------------------------

The corner fast_low_supply (ff, 1.62 V, 85 C, resistors and capacitors
high) read 8.50 dB on the extracted core with the second stage's design,
against the specification's 10 dB. Each figure below comes from an
exploration deck run with ``signoff sim`` outside CI: the gain bench's
circuit started from the operating point, 130 ns long, with the core
extracted (capacitance only) and every other block on its schematic. That
deck read the second stage's gain bench figures to within 0.01 dB at every
corner.

The quad was first suspected to be in triode at the LO peak, as the design
review found. Lowering ``vlo_cm`` by 50, 100 and 140 mV (``XRlo`` 20, 15
and 10 um long) gave 8.59, 8.56 and 8.34 dB, so what the quad gains the
pair loses. Two runs then found the cause:

* The gain at fast_low_supply follows the LO drive: 6.38, 8.50, 9.70 and
  10.61 dB with the LO at 0.6, 0.8, 1.0 and 1.4 V peak-to-peak. The LO
  delay of the skew repair, 520 ohm into the quad gates, filtered the LO to
  0.27 V peak-to-peak at each gate, and with fast devices and the least
  headroom the quad's output conductance during the long crossover shunts
  the loads.
* The loads on a supply 0.2 V higher (schematic core) gave 0.93 dB more,
  so the headroom matters too.

The attempts, each at fast_low_supply with the skew at slow_hot beside it,
where the RF lag is largest and the skew row nearest its limit of 20
degrees:

1. A shorter LO delay resistor with a larger coupling capacitor: 10.00 dB
   with 290 ohm, but the skew at slow_hot rose to 23.4 degrees. Without the
   resistor, 11.00 dB and 42 degrees. The skew row binds first.
2. The LO delay split in two poles, the driver's 50 ohm into a 0.29 pF
   shunt capacitor at each LO pin and then a shorter resistor into the
   quad gates. Two short poles give the same delay with less loss of the LO
   fundamental than one long one: 10.26 dB at 17.3 degrees with a 200 ohm
   resistor, against 9.47 dB at 15.7 degrees for the single pole of the
   same delay.
3. A lower quad current (the replica's mirror at 26.7, 23.3, 20 and 16.7 uA
   in place of 30 uA, with the replica's degeneration lengthened for the
   drawn wiring, see below): 9.33, 9.72, 10.00 and 10.23 dB. The least k
   with resistance extracted, at slow, fell to 1.20 and 1.15.
4. A 1.8 pF LO coupling capacitor in place of 0.9 pF added 0.07 dB, but it
   loads ``vlo_cm`` and the gain bench's quad current then moved 0.55% over
   the 50 ns before its window at slow; it is back at 0.9 pF, where it moves
   0.07%.

The design keeps attempts 2 and 3 (0.29 pF shunt, 205 ohm resistor, 0.9 pF
coupling, 16.7 uA mirror, ``XRlo`` 22 um). The gain bench then read
10.22 dB at fast_low_supply, 12.94 dB at tt, 13.91 dB at slow, 11.04 dB at
slow_hot and 11.80 dB at fast (``signoff sim`` of the gain bench at the five
corners, extracted core). The aim of 10.5 dB at every corner is not
reached: the skew row and k at the slow corner bound both levers, and
fast_low_supply stays 0.2 dB above the specification's 10 dB.

The LO ran at 3.00001 GHz
   Every bench wrote the LO's period as 333.33 ps, so against the sign
   bench's exact 3.0 GHz RF it drifted 6 to 8 degrees by the windows and the
   skew read high. The period and high time are now written as
   ``{1/3e9}`` and ``{1/6e9-50p}``. The corrected skew was 1.6 degrees at tt
   and 9.2 at slow_hot with the second stage's 520 ohm delay, and the LO
   delay was sized again from it (attempt 2 above).

The gain follows the LO drive
   With the LO at 0.6 and 1.0 V peak-to-peak the gain at tt moved by
   -0.88 and +0.38 dB (gain bench, extracted core, ``signoff sim`` at tt),
   against -1.43 and +0.70 dB before. The aim of 0.5 dB is met for a strong LO and missed for
   a weak one, because the delay that the skew row needs still filters the
   LO. The gain bench prints both figures as stretch rows.

Benches that start from the operating point read a drift
   The p1db and sign benches were made to start from the operating point,
   which saves the 400 ns of start-up that only the gain bench needs to
   show. Their settling checks then failed at slow by 0.12 to 0.15%: the
   LO's first edge recharges the LO coupling capacitors. The LO now starts
   half way up its first edge, so the operating point sees it at its mean,
   and the windows start 200 ns after time zero.

Third stage: the crossings
--------------------------

``make crossings`` ran once outside CI on commit ffb97ba's netlists (the
design of this stage): the gain bench's circuit started from the operating
point (``bench/model_gain.spice``, bench ``gain_op``) and the skew deck
``bench/crossings/skew_op.spice``, both with the core extracted
(capacitance only) and every other block on its schematic, and the
quad-current bench with the core extracted with resistance. Each runs at
every crossing of process (tt, ss, ff), passives (low, high), supply (1.62,
1.8, 1.98 V) and temperature (-40, 27, 85 C). The resistance-extracted
headroom run came from the configuration ``bench/crossings/crossings_rc.toml``
before the skew deck was added to the target.

Every crossing held the specification's gain row, and the least gain is the
corner fast_low_supply itself (ff, 1.62 V, 85 C, passives high). Gain (dB):

.. list-table::
   :header-rows: 1

   * - Process, passives
     - -40 C, 1.62 V
     - -40 C, 1.8 V
     - -40 C, 1.98 V
     - 27 C, 1.62 V
     - 27 C, 1.8 V
     - 27 C, 1.98 V
     - 85 C, 1.62 V
     - 85 C, 1.8 V
     - 85 C, 1.98 V
   * - tt, low
     - 13.24
     - 13.75
     - 14.04
     - 12.01
     - 12.47
     - 12.76
     - 11.01
     - 11.45
     - 11.74
   * - tt, high
     - 13.79
     - 14.22
     - 14.56
     - 12.50
     - 12.91
     - 13.25
     - 11.42
     - 11.84
     - 12.18
   * - ss, low
     - 13.09
     - 13.66
     - 13.89
     - 11.96
     - 12.46
     - 12.68
     - 11.04
     - 11.49
     - 11.72
   * - ss, high
     - 13.91
     - 14.38
     - 14.63
     - 12.72
     - 13.16
     - 13.42
     - 11.70
     - 12.15
     - 12.44
   * - ff, low
     - 13.44
     - 13.98
     - 14.40
     - 12.06
     - 12.61
     - 13.06
     - 10.73
     - 11.31
     - 11.80
   * - ff, high
     - 13.32
     - 13.85
     - 14.51
     - 11.77
     - 12.36
     - 13.03
     - 10.21
     - 10.84
     - 11.56

The skew stayed between 2.0 and 18.7 degrees, largest at ss, 1.62 V,
85 C, passives low, which is the corner slow_hot. Skew (degrees):

.. list-table::
   :header-rows: 1

   * - Process, passives
     - -40 C, 1.62 V
     - -40 C, 1.8 V
     - -40 C, 1.98 V
     - 27 C, 1.62 V
     - 27 C, 1.8 V
     - 27 C, 1.98 V
     - 85 C, 1.62 V
     - 85 C, 1.8 V
     - 85 C, 1.98 V
   * - tt, low
     - 16.6
     - 13.0
     - 12.3
     - 17.1
     - 14.3
     - 13.6
     - 17.4
     - 15.1
     - 14.4
   * - tt, high
     - 8.1
     - 4.2
     - 3.5
     - 8.2
     - 5.1
     - 4.5
     - 8.0
     - 5.6
     - 5.0
   * - ss, low
     - 18.4
     - 14.2
     - 13.4
     - 18.6
     - 15.3
     - 14.5
     - 18.7
     - 16.0
     - 15.2
   * - ss, high
     - 9.9
     - 5.4
     - 4.6
     - 9.7
     - 6.2
     - 5.4
     - 9.4
     - 6.5
     - 5.8
   * - ff, low
     - 14.3
     - 11.4
     - 10.8
     - 15.2
     - 12.9
     - 12.3
     - 15.6
     - 13.7
     - 13.1
   * - ff, high
     - 5.6
     - 2.5
     - 2.0
     - 6.0
     - 3.6
     - 3.2
     - 6.0
     - 4.1
     - 3.6

k with resistance extracted stayed at 1.04 or more, least at ff, 1.62 V,
-40 C, passives low, where the pair's gm is highest and the quad current
least. The third stage's table of k at each crossing was not kept in
these notes; this stage's is in the fourth stage's crossings.

Third stage: current paths in the drawn core
--------------------------------------------

Degeneration wiring starved the quad
   Single via and via2 cuts and narrow tracks put 19.6 ohm a side between
   each degeneration resistor and its pair, and 4.7 ohm more on VSS. A
   capacitance-only extraction cannot see them, and with resistance
   extracted the quad current fell to 359 uA at tt. The degeneration is now
   split in halves ordered ABBA under the pair's AABBBBAA groups, met2
   plates are fed by via arrays, the supplies are 1.2 um met2 bars, and
   every cut array and strap is sized from its current and the kit's limits
   in the layout script, which ``tests/test_layout.py`` checks. Magic's
   resistance extraction then gave 6.1 ohm a side, about 4.5 ohm of it in
   the resistor heads' poly contacts, so the aim of 1 ohm is missed. Longer
   heads with six contact rows read 7.6 ohm and were not kept.

The replica's degeneration follows the drawn wiring
   Scaling ``XRrs`` by the whole 10.8 ohm that the extraction gives a side
   raised the quad current to 552 uA with resistance extracted, so part of
   the contact resistance is probably already in the transistor model.
   ``XRrs`` was sized on the measured current instead, 7.5 ohm a side. The
   capacitance-only extraction that every other bench simulates cannot see
   that resistance, so it reads the quad current about 15% high, which is
   pessimistic for the load's headroom and optimistic for k. The
   resistance-extracted configuration ``signoff/gilbert_core_rc.toml``
   holds k at every corner.

Wide met2 plates broke the wide-metal spacing rule
   Plates over 3 um need 0.28 um to other met2, and the plates sat 0.2 um
   from the sp track and 0.15 um from the vbp stub. The pair's drain tracks
   were moved up, the bleed plate pulled in and the VDD bar lifted.

The gain with resistance extracted misses 10 dB at fast_low_supply
   ``make core-rc-gain RC_CORNER=fast_low_supply`` ran the gain bench once
   outside CI with the core extracted with resistance and every other block
   on its schematic, on the netlists of commit ffb97ba. It read 9.23 dB with
   a quad current of 387 uA a side, against 10.22 dB and 445 uA on the
   capacitance-only extraction that the sign-off simulates, and took
   4048 s of ngspice analysis time. The wiring that remains in the
   degeneration path (6.1 ohm a side, and 4.7 ohm on VSS) lowers the pair's
   gm, and the replica, lengthened by 7.5 ohm a side, sets the quad current
   15% below what the capacitance-only runs read. The specification's gain
   row is therefore met on the extraction that the sign-off judges but not
   on the resistance extraction at this corner. The next step is a
   degeneration resistor with cheaper heads (wider, with more contacts),
   or a drawn length shortened by the wiring's share, which both
   extractions then see alike. It is listed as open.

Third stage: logic flow and comparator
--------------------------------------

The flow's DRC deck setting was ignored
   The platform's ``config.mk`` sets ``KLAYOUT_DRC_FILE`` after the design's
   own configuration, so the first run used the platform deck on 4 threads.
   ``flow/run.sh`` passes the one-thread copy on make's command line.

The first slack figures read zero
   ``sta::worst_slack_cmd max`` printed 0.0000 at both corners while the
   listed paths showed 47.9 ns. The script uses ``sta::worst_slack -max``
   and ``-min``, and ``flow/figures.py`` refuses a slack that differs from
   the worst listed path by more than 2 ps.

The antenna count fell back to an earlier line
   With the final count garbled, the parser read the previous count, which
   its own test caught. It reads only the last line of that kind and fails
   if it is not a whole number.

The resolve bench's signs were one strobe late
   Its input changed 100 ns late, and its own expected-sign check flagged
   20 of 40 decisions, with the comparator following the applied input
   every time. The input now changes 25 ns before each strobe.

A sub-millivolt decision at the fast corner (review finding E5)
   The cause was not found. The nominal comparator's offset is at most
   0.13 mV in its offset bench (fast), and the new resolve bench, which
   drives it through the buffer's followers so that kickback shows,
   resolves 0.5 mV of either sign at 0.5 to 1.3 V at tt, slow_hot, fast and
   fast_low_supply (40 of 40), and 36 of 40 at slow, where the four misses
   are the known 1.3 V case. The kickback is gone before the next strobe.
   The whole circuit resolved +0.94 and -0.87 mV at fast. 2 mV of 6.1 GHz
   ripple in step with the strobe decided a 0.5 mV input at 0.5 V, so a
   pulse-stream residue at the strobe is one candidate; the pulse-stream
   deck that showed the finding is not in the project.

Third stage: the model
----------------------

Model DC sweeps were slow under signoff
   signoff's ``.spiceinit`` sets ``ngbehavior=hsa``, under which a 91-point
   pair sweep took 11037 Newton iterations against 569, and the core sweeps
   took 44 s in place of 7 s. The sweeps are coarser (10 mV on the RF gates,
   20 mV on the LO gates), which moved the gain by 0.005 dB and IIP3 by
   0.13 dB at tt.

The pair transfer's fit missed the sweep
   The quad side that carries less current cuts off at about 0.13 V
   differential at the gates, a knee that an odd 9th-order polynomial
   missed by 1.8% of full scale. The fit is taken only inside the knee and
   the sweep is interpolated beyond it.

The headroom limit gave third-order products of slope 2
   Clipping the headroom share at 1 left a one-sided curvature at the
   operating point. The share is held at 1 until the conducting quad device
   has lost 1% of its current.

The quad-source capacitance read 250 fF
   The outputs were held only at DC (through 1 H), so ``op`` swung at
   3.1 GHz. The node is read with the outputs held by sources: 169 to
   175 fF.

The duty slope came out in steps
   With a sharp switch a crossing lasts less than one sample of a
   128-sample LO period. It is computed on a grid of 16384 samples.

The model's skew missed the quad's dynamic RF lag
   The commutation s(v) and the quad-source pole at the LO plateau are both
   pictures with the LO frozen. The pair's own RF lag (about 8 degrees) and
   the quad source's lag behind the switching LO (about 7 degrees) were
   missing, so the model read -7.4 degrees against the sign bench's +10.0.
   A short core transient with the modelled LO at the quad gates now gives
   the conversion at 3.0 GHz, which sets the RF path: 7.85 degrees against
   10.26 at tt (``signoff sim`` of the model and sign benches).

The average of G(v) underestimated the output loading at fast_low_supply
   With the LO running the outputs ripple at twice the LO, and the
   conducting device enters triode at the LO peak, which DC sweeps with the
   outputs held cannot see; the model read 0.94 dB high. A core transient
   with the outputs free gives the output resistance with the LO running,
   and the error is 0.04 dB.

An ngspice note split an echoed line
   The model bench's decks wrote ngspice's notes into the same log as
   their figures, and a gmin-stepping note at slow broke an echoed line.
   The notes go to a file of their own, which is still checked for errors.

The model's P1dB reads 1.3 dB optimistic
   The model gives -6.75 dBm at tt against the p1db bench's -8.09 dBm. The
   headroom sweep at the LO peak in place of its plateau moved nothing,
   because at tt the model's compression comes from the pair's transfer and
   the bench's least quad VDS is 218 mV. The cause is not found, and the
   figure stays open.

The model bench hung in a clone whose path had capitals
   The model bench writes its own decks, and it wrote the project's path
   into the d_cosim line of the self-test logic. ngspice lowercases a
   ``.model`` line, so in a CI clone under ``/tmp/ci.0L3W`` the logic's
   image could not be opened, and the transistor runs at slow and slow_hot
   had not finished after signoff's 30 minutes. The decks now reach the
   project through a link named ``project`` in the run folder, as signoff
   does for its own decks, and the model bench at slow in a clone under a
   path with capitals finished in its usual time.

The replica's planted fault stopped applying
   The replica's degeneration was lengthened from 7.5 to 9.05 um for the
   drawn wiring, and the fault's patch, written against the old line, was
   rejected by ``patch`` in the CI run of commit c505520, so that fault was
   not rerun. The patch now writes 90.5 um in place of 9.05 um.

CI takes about 34 minutes
   The third stage added a corner, the model bench with its fault, the flow
   and a configuration. The p1db and sign benches now start from the
   operating point, with records of 900 and 450 ns in place of 1200 and
   750 ns, and the model's transistor run is 120 ns. The three sign-off
   runs took 2028 s of wall time on 8 cores in the CI run of commit
   c505520, against an aim of 30 minutes; the sign bench's 36 runs took
   6671 s of the CPU time. This is listed as open.

Fourth stage: the pulse-stream decision
---------------------------------------

The figures in this section come from ``signoff sim`` of the pulse-stream
bench (``signoff/parts/pulse.toml``) with the Gilbert core extracted
(capacitance only) and every other block on its schematic. The bench
drives BPSK pulses (a Gaussian envelope of 0.3 ns sigma on 3.0 GHz, one
pulse a 5 ns slot, 60 mV peak) into the RF pins and their one-signed copy
(0.8 V peak-to-peak) into the LO pins, eight bits of 100 ns, and strobes
the comparator 95 ns into each bit, half way between two pulses.

One-sided decisions at the fast corner (review findings E5 and F5)
   Reproduced with the comparator of commit 0a92243: at the fast corner
   the output averaged over each bit was +-22.2 mV, but the output at the
   strobe was +-0.042 mV, and DEC was high for all eight bits (4 of 8).
   The lowpass and the buffer pass a pulse in about 1.5 ns, so between
   pulses the output is only the tail of the last one, a few tens of
   microvolts at fast and 0.32 mV at tt, where the decisions were right.
   The comparator's own offset then sets the decision: its offset bench
   reads -0.15 to -0.21 mV at fast (0.6 to 1.2 V common mode), so every
   input above about -0.15 mV decides high, as all eight did. The same
   run with TCLK 3 ns earlier, so that the strobe met the output's peak
   of at least 107 mV, gave 8 of 8. The LO is quiet between pulses, so
   the cause is the pulse residue at the strobe, and not LO ripple or the
   common mode.

The comparator now averages its input
   Each input reaches the pair through 25 kohm of res_high_po with
   200 fF of cap_mim_m3_1 to VSS. With the clock low the filter averages
   over about 10 ns, and with the pair on (clock high) its gate adds
   capacitance and the time constant is about 25 ns. At the strobe the
   comparator now sees 17.2 to 31.0 mV of the right sign, and all eight
   bits are right at every corner:

   ===============  ==========  ======================  ===================  ==========
   Corner           Bits right  At the comparator (mV)   At the output (mV)   CPU s
   ===============  ==========  ======================  ===================  ==========
   tt               8           25.18                   0.69                 198
   slow             8           31.05                   1.85                 220
   slow_hot         8           19.76                   0.53                 234
   fast             8           21.17                   0.41                 211
   fast_low_supply  8           17.18                   0.64                 238
   ===============  ==========  ======================  ===================  ==========

   The figures are the least correct-sign values over the eight strobes
   (commit 70d670b, whose bench caps the step at 100 ps; the CPU is
   ngspice's analysis time on a loaded machine). The filter also takes the kickback off the buffer
   outputs. It now lands on the filter nodes instead: at tt the strobe
   moves them by about 11 mV towards zero after the decision, and the
   reset at the strobe's end by about 30 mV against the last decision,
   which decays to about 0.15 mV by the next strobe. The comparator's
   block benches with the filter gave 12 of 12 decisions and 40 of 40
   resolved 0.5 mV inputs at every corner but slow, where the 1.3 V
   common mode still gets no timely decision (9 of 12, against 8 of 12
   without the filter, and 36 of 40 as before). The sign bench still
   gave 2 of 2 decisions at every corner and at fast and -40 C, with
   margins of 94.0 to 146.7 mV and decisions within 0.84 ns, and the
   self-test passed with signature 1001 at clock 18 at every corner and
   at -40 and 85 C.

The input filter costs 0.1 dB of gain
   At 100 MHz the filter's capacitor is nearly a short, so its 25 kohm
   loads each follower's output resistance of about 300 ohm. An AC run of
   the buffer and comparator at fast_low_supply gives 0.07 dB of loss
   against the comparator without the filter, and the gain bench gave
   10.12 dB there against 10.22 dB in the CI run of commit c505520. A
   larger resistor loses less, but the smaller capacitor then lets the
   reset's kickback reach the next strobe: with 50 kohm and 200 fF the
   residue would be about 2.5 mV, by estimate from the kick and the time
   constant seen at tt. The filter is kept, and the gain row
   still holds.

The pulse-stream bench's step
   A source at 1.2 ns either side of each pulse centre marks breakpoints,
   so ngspice cannot step over a pulse. With the step capped only at the
   logic's 1 ns tick, the step grew to about 1 ns between pulses, and the
   settling check read 0.029% at tt and 0.047% at slow_hot, most of it
   numerical noise, against 0.0007% with a 20 ps cap and a limit of 0.1%.
   A 100 ps cap reads 0.004 to 0.008% at the five corners. Against the
   20 ps cap at tt, the 100 ps and 1 ns caps both read the bit averages
   0.9% and the strobe margin 0.5% low. At tt the runs took 198 s of CPU
   with the 100 ps cap, 210 s with the 1 ns cap and 357 s with the 20 ps
   cap, on a loaded machine.

Fourth stage: CI run time
-------------------------

The benches from the operating point settle by 150 ns
   Before the records were shortened, a gain deck from the operating point
   was run for 250 ns at tt, slow, slow_hot and fast_low_supply (extracted
   core, ``signoff sim``), and each settling node's 10 ns average was
   compared with the one 50 ns earlier at every 10 ns. The worst node, the
   load current, moved 0.089% at slow in the 50 ns before 130 ns and 0.050%
   before 150 ns, and less at the other corners, while the gain read within
   0.004 dB of its settled value from 60 ns on. Every bench from the
   operating point now compares 90 to 100 ns with 140 to 150 ns and starts
   its first window at 150 ns, which leaves twice the margin to the 0.1%
   limit at slow.

The core configuration's gain bench repeated the start-up
   The drawn core's gain bench ran the whole gain bench, with its 100 ns
   supply ramp and 560 ns record, on the same circuit as the whole
   circuit's gain bench. It now starts from the operating point and reads
   four IF periods from 150 to 190 ns, with its own settling check. At tt
   it read 12.938 dB against 12.939 dB from the ramp, in 26,230 time points
   against 77,285. The LO-drive runs, which need no start-up figure, moved
   to a bench of their own with the same body and read 12.06 and 13.32 dB
   as before. At the other corners it read the CI run's figures but at
   fast_low_supply, 10.209 dB against 10.22 dB from the ramp. The 250 ns
   deck at that corner held 10.209 dB from 150 to 210 ns, so the
   difference comes from the start and not from the window, and the bench
   reads on the low side.

The sign bench carried the skew over the mismatch samples
   The sign bench's 90-degree window and its comparator timing ran in all
   36 of its runs, though only the corners read them. The skew, the
   decision time and the fast corner at -40 C now have the skew bench, and
   the sign bench keeps the two strobes that the locked rows read: the
   in-phase window from 150 to 170 ns, DEC 10 ns after the strobe at 170 ns,
   the anti-phase window from 240 to 270 ns and DEC 10 ns after the strobe
   at 270 ns. Its record fell from 450 to 282 ns and from 48,688 to 30,525
   time points at tt, and the margin stayed at 126.40 mV. The skew bench
   reads the quadrature window first, from a phase that ramps from zero in
   the first 0.5 ns, so the operating point sees no RF and the coupling
   capacitors hold no RF step. It read 10.26 degrees and 0.51 ns at tt,
   as the sign bench did, in 322 ns.

The p1db bench needed only the levels around the 1 dB point
   The sweep held 14 levels from -30 to -4 dBm. The 1 dB point lies from
   -10.3 to -7.8 dBm over the corners, so the bench now keeps -30 dBm for
   the small-signal gain and -14 to -4 dBm in 2 dB steps, seven levels from
   150 ns in a 500 ns record. At tt it read -8.09 dBm and 218 mV of least
   quad VDS, as before.

KLU saved no clear time
   The sign deck at tt with ngspice's KLU solver in place of Sparse 1.3 took
   193 s of analysis time against 210 s, for the same 30,525 time points,
   which lies within the spread that the shared machine's load gives one
   deck. The decks keep the default solver.

A longer maximum step cost more time
   The sign deck at tt with a 40 ps maximum step in place of 20 ps took
   33,196 time points against 30,525 and 250 s of process CPU. The step is
   set by the LO's edges and the truncation error, not by the maximum, so
   the decks keep 20 ps.

The sign-off is still over its CPU budget
   Scaled by the time points at tt from the CI run of commit c505520, the
   shortened benches bring the sign-off from about 13,000 to about
   9,150 CPU s (README, run times), against about 6,000 s that would leave
   room for the two-tone, pulse-stream and second-range benches. The sign
   bench's 30 mismatch samples of the whole circuit with the drawn core are
   about 3,500 s of what remains, because each must settle from the
   operating point for 150 ns and then hold two strobes 100 ns apart. This
   is listed as open.

Fourth stage: the model's third order and its DC terms
------------------------------------------------------

The figures below come from ``signoff sim`` of the model bench (``model``)
and of the two-tone bench (``two_tone``) of ``signoff/picquad.toml``, with
the Gilbert core from its extraction and every other block from its
schematic, or from plain ngspice on decks cut from the model bench's core
deck in such a run folder at tt. Commit ac03060 holds the source node,
commit c999ed1 the outputs' compression, and commit 9f8ca26 the decks as
they stand.

The model's configuration said every term came from DC sweeps
   Two terms come from short core transients with the modelled LO: the RF
   path at the LO frequency and the output resistance with the LO running.
   The comment now says so, and the model bench prints the gain from the
   DC-derived terms alone (``model.gain_dc_db``) and its error against the
   transistor run (``model.gain_dc_error_db``): 13.49 dB against 12.94 dB
   at tt, 0.55 dB, where the full model is 0.06 dB off.

The model's IIP3 read 5 dB above the transistors
   The model gave +6.39 dBm at tt. The two-tone transistor bench gives
   +1.33 dBm at tt and -0.53 dBm at fast_low_supply, with products of
   slope 2.9 to 3.1 between -25 and -20 dBm a tone. Core runs with the
   gates driven by ideal sources and the outputs held, 42.2 mV a tone at
   the gates, located it. The third-order products lay 52.9 dB below the
   fundamental with the LO held at its plateau and the tones at 100 and
   110 MHz, as the DC pair sweep predicts (52.9 dB), but 44.5 dB below at
   3.1 and 3.11 GHz, and 44.7 dB with the LO running. The mechanism is in
   the RF path with the quad still, not in the LO's crossings.

Attempt 1: the quad source node's moving pole (kept)
   The quad's source node has 175 fF against its conductance of 8.2 mS at
   tt, and that conductance follows the quad's current, which the signal
   moves by a third at -20 dBm. The model now integrates each side's node,
   C dV/dt = P(v) - l(V), with l(V) from a sweep with the node forced, P(v)
   from where the pair sweeps leave the node, and the quad's output W(V)
   from the same forced sweep. It predicts 52.8, 44.9 and 44.9 dB for the
   three core runs, and 46.1 dB with 175 fF added at each node, where the
   transistors read 47.8 dB. The model's IIP3 fell to +2.66 dBm at tt,
   1.4 dB above the transistors.

Freeing the outputs adds 2 dB of third order
   With the outputs free and 40.5 mV a tone, the core's outputs carry
   products 43.3 dB below the fundamental, as the whole circuit's do
   (43.4 dB), against 45.4 dB with the outputs held. The model added only
   0.1 dB there, since its headroom share stays at 1 near the operating
   point. Three checks on the transistors narrowed the cause. The quad's
   share of the RF at DC sweeps of the LO with the outputs held 0.4 V
   apart falls by at most 0.9% at the crossing, and a short transient with
   the LO running and the outputs held 0.4 V apart moved the conversion by
   only 0.14%. A DC current pushed into the outputs with the LO running
   bends the output voltage by -0.07% at 320 uA. Traps at 3 GHz on both
   outputs lowered the products by 0.5 and 0.9 dB, so the outputs' ripple
   at the LO takes part.

Attempt 2: the headroom's curvature at the LO plateau (dropped)
   The headroom sweep was taken 0.3 V above the operating point as well,
   and its share fitted smoothly on both sides in place of being held at
   1. The model read +2.42 dBm at tt and +1.62 dBm at fast_low_supply,
   against +1.33 and -0.53 dBm, because a DC sweep at the plateau misses
   what the ripple does with the LO running.

Attempt 3: the outputs' compression with the LO running (kept)
   The two core transients that give the RF path and the output
   resistance run again with 80 mV in place of 10 mV at the gates. The
   output resistance with the LO running falls by k V^2 with the output
   voltage V: k is -0.039 /V^2 at tt and -0.213 /V^2 at fast_low_supply,
   where the quad has the least headroom. The model applies
   V = V0 (1 + k V^2) to the outputs' voltage. It reads +1.54 dBm at tt
   and -0.33 dBm at fast_low_supply, 0.21 and 0.20 dB above the
   transistors (commit c999ed1). The model is built from the blocks' simulations at each
   corner and is never fitted to the two-tone run.

The model's P1dB shares the cause
   The model's P1dB moved from -6.75 to -7.49 dBm at tt against the p1db
   bench's -8.09 dBm. The rest of the gap is not found, and the item stays
   open.

The model at the five corners
   The model bench at commit 9f8ca26 gives, at tt, slow, slow_hot, fast
   and fast_low_supply: gain 12.88, 13.80, 10.91, 11.79 and 10.26 dB,
   0.01 to 0.13 dB from its transistor runs; gain from the DC-derived
   terms alone 0.55, 0.46, 0.33, 0.62 and 1.10 dB from them; IIP3 +1.56,
   +0.49, +0.88, +1.11 and -0.31 dBm; P1dB -7.49, -8.49, -8.03, -7.74
   and -9.43 dBm. The two-tone bench reads +1.33 and -0.53 dBm on the
   transistors at tt and fast_low_supply, 0.23 and 0.21 dB below the
   model. The model's IIP3 now misses the 0 dBm stretch row at
   fast_low_supply, as the transistors do. With the lowpass's C2 drawn
   ten times too large, the model's gain falls to 4.15 dB at tt.

The two-tone run's lower level read its own floor
   At -30 dBm a tone the products lie 64 dB below the fundamentals, and
   moving the 100 ns window by 10 to 20 ns moved the upper product's
   intercept by 0.3 dB. The lower level is -25 dBm, where the window's
   place moves it by less than 0.1 dB. A run at -30 and -20 dBm gave
   +1.22 dBm at tt, a run at -25 and -20 dBm +1.33 dBm.

A source on the quad's source node stopped the free transient
   The forced node sweep first lived in the core deck, with its source
   behind 1 Tohm during the other analyses. At slow_hot the free
   transient then stopped at its first step ("timestep too small", node
   ``iref``), at either RF level, and ran once the source was taken out.
   The node has a deck of its own (``bench/model_node.spice``), and the
   larger RF runs in the same free transient as the smaller one, 36 LO
   periods later.

Fourth stage: the wiring's resistance
-------------------------------------

The figures in this section come from ``signoff sim`` of the headroom and
gain benches, run outside CI, with the Gilbert core extracted with
capacitance only (``signoff/picquad.toml``, "C") or with resistance
(``signoff/gilbert_core_rc.toml``, "RC") and every other block on its
schematic. Resistances along a path were read from the RC extraction's
netlist by a nodal solution of its wiring resistors, with the pair's
current injected at its source terminals. The quad current I_Q is the op
load's drop over its resistance, which the headroom bench now measures in
place (see below).

The degeneration's heads are part of the degeneration
   The RC extraction put 6.1 ohm between each side's pair sources and its
   resistors' top terminals, and 4.9 ohm from the bottom terminals to the
   VSS port, together 10.8 ohm a side on a 36 ohm body, and the heads'
   poly contacts are most of it. The replica in the bias, a schematic, saw
   none of it, so the two extractions disagreed on I_Q by 14% (434 against
   505 uA at tt on the third stage's netlists). The replica's degeneration
   is now drawn in the core: two 0.695 um strips at the ends of the
   degeneration row, with heads of the same three contact rows, one part
   in 7.2 of a side, at the port ``rs``. Both strips' VSS heads land on the
   same VSS bar as the core's, so the bar's rise is common to both. With
   the body unchanged at 6.55 um (31.5 ohm), RC and C then disagreed on
   I_Q by 4.4 to 6.4% (RC higher) at the five corners.

The body is drawn shorter by the heads' share
   The solved wiring gave the core's top path 6.15 ohm and the replica's,
   scaled by 7.2, 5.15 ohm, with the bottom paths equal (4.95 and
   4.93 ohm). The heads are therefore about 10 ohm a side, more than the
   4.5 ohm first estimated, and the body is now 5.35 um (25.8 ohm), so the
   RC extraction sees 36.9 ohm a side from the pair's sources to VSS. The
   metal and vias beyond the heads come to about 1.0 ohm a side, and that
   figure still holds the pair's diffusion contacts. The C extraction now
   sees only the body, so its gm reads about 9% high and its k low.

The bleed's source terminals are the rest of the gap
   RC still read I_Q 4.4 to 6.2% high. Supply-current probes put the
   bleed 31 uA a side lower in RC at tt, and the extraction gives each
   bleed finger's source terminal about 82 ohm to the VDD net, 4.8 ohm
   for the whole bleed, a 6 mV loss of gate drive that the schematic
   replica's bleed and the bias's bleed reference do not have. Two licon
   columns on every bleed source strip left that figure at 4.9 ohm, so
   the terminal resistance is the extraction's model of the diffusion,
   not the contacts' count, and the change was not kept.

The load current is read over the load's own resistance
   The benches read I_Q from the load's drop over two schematic strips.
   The RC extraction adds about 21 ohm of heads and wiring to each load,
   which the kit's res_high_po model already counts once in its heads, so
   RC read I_Q 1.3% high. The headroom bench now measures the op load in
   place, with the quad off and 100 uA drawn from op, and reads the
   current over that resistance. On the capacitance extraction it gives
   the same current as the strips did. RC and C then agreed within 3.1 to
   5.0%.

The agreement within 5% is not held in the second design
   With the second range's devices drawn (load shunts, four-strip loads,
   second bleed section) and the quad current traded for load (below),
   the first range's I_Q reads, RC against C, 442/428, 397/376, 423/402,
   451/435 and 395/382 uA at tt, slow, slow_hot, fast and
   fast_low_supply (3.4 to 5.4%, netlists of commit 7e8e891), so slow and
   slow_hot miss the 5% aim. In the second range the same absolute gap
   is 15 to 26% of a smaller current (232/202, 184/146, 189/153, 238/208
   and 200/176 uA). The remedy is the one used for the degeneration: draw
   the replica's bleed, the second section's copy and the bleed reference
   beside the core's bleed with the same source strips, which the drawn
   bias of the fifth stage can do. The item is open.

The first range's gain with resistance extracted
   The op-start gain deck read, RC against C, 10.16 against 11.62 dB at
   slow_hot and 9.99 against 11.68 dB at fast_low_supply with the
   replica's degeneration drawn and the heads booked (before the second
   range). With the second range drawn it read 10.34 and 9.92 dB RC. A
   4% trade of quad current for load (XMp1 lengthened to 2.3 um, the load
   strips from 13.5 to 14 um) then gave 10.38 and 10.00 dB RC against
   11.81 and 11.72 dB C (netlists of commit cca87fd). The gap between the
   extractions is 1.4 to 1.7 dB: about 0.8 dB from the heads that C does
   not see and the rest from the other wiring of the drawn core. The
   capacitance-only gain row in CI must therefore stay above 11.7 dB at
   fast_low_supply, which it meets by a few hundredths of a dB. The 10.5 dB
   aim is missed at fast_low_supply on both extractions.

Fourth stage: the second gain range
-----------------------------------

GSEL high selects the second range. A second bleed section (XMb3, XMb4,
four 10 um fingers a side at L 0.65 in the middle of the bleed row) takes
about half of the first range's quad current, each load is four 14 um
strips of which a PMOS shunt (XMs1, XMs2, W 100 L 0.15) shorts the upper
two in the first range, half of the lowpass's C1 is switched out, and a
0.29 pF shunt is switched onto each LO pin. The bias switches the
section's gates (``vbh``) between vbp and VDD through a transmission
gate, and a copy of the replica's second section, mirrored out of
``vrf_cm``, takes its current back out of the replica quad (review
finding G1), so the pair current stays. The figures below come from
``signoff sim`` with the core extracted (capacitance only, "C", or with
resistance, "RC") and every other block on its schematic, or from the
schematic alone where a note says so.

The quad-source pole takes the gain step
   On the schematic at tt the gain rose from 14.34 to 17.87 dB with GSEL
   (3.5 dB), and the DC output difference in test mode rose by 4.9 to
   5.2 dB, against 5.7 dB for the loads' ratio (1.93). With half the
   current the conducting quad's gm falls and the pole at the quad source
   node falls with it, so the 3.1 GHz signal current loses about 1.7 dB
   more there. On the C extraction at slow_hot, where the slow devices
   are hot, the step was only 2.0 dB (11.81 to 13.79 dB, op-start gain
   deck, netlists of commit cca87fd). The rows gain_step (5 dB) and
   gain_high (15 dB) are missed.

Attempts on the gain step
   Attempt 1 is the design above (3.5 dB at tt on the schematic). Attempt
   2 narrowed the quad from W 40 to 30 for less capacitance at the quad
   source: 14.40 to 18.07 dB, 3.66 dB (schematic, tt). Attempt 3 drove the
   LO at 1.2 V peak-to-peak, to see whether a sharper commutation helps:
   14.77 to 18.42 dB, 3.65 dB. Neither moved the step by more than
   0.15 dB, so the loss is the quad-source pole's, which only a larger
   quad current or less node capacitance can move, and both are bound by
   the headroom and the first range. Neither change was kept.

The RF test step follows the second range
   With the first design's RF test taps, about 25 mV either side, the
   pair's signal current nearly reached the second range's quad current,
   and the DC gain step read 4.7 dB. The RF divider is now 1.25 kohm a
   half (taps about 12 mV either side), and the step reads 4.9 to 5.2 dB
   at tt, slow and slow_hot (selftest bench), with 192 to 350 mV in the
   first range at the comparator.

A stuck-open load shunt passes the tester's DC step
   With the shunts' drain straps left out of the layout (the planted
   fault), the first range's test-mode output difference read 325 mV at
   tt, near the healthy 328 mV, because the collapsed side clamps at
   about the same level, and the ratio to the second range read 5.3 dB.
   The ratio therefore does not catch this fault at tt, against the
   expectation of review finding G5. The first range's compression point
   does (``p1db``, see the time-step notes below), and the fault is aimed
   there. The production test gap is open.

The LO shunt does not hold the skew
   The second range's RF lags more: the skew bench read 23.6, 35.7 and
   22.4 degrees at tt, slow_hot and fast_low_supply with a 0.29 pF shunt
   at each LO pin (C, -30 dBm). A 0.58 pF shunt gave 22.3 degrees at tt
   and 1.0 pF gave 27.4 degrees: the extra capacitance delays the LO but
   also lowers its swing at the quad gates, which slows the commutation
   and lags the output again. The 0.29 pF shunt is kept, and skew_high is
   missed at every corner tried.

Fourth stage: the model in the second gain range
------------------------------------------------

The model bench now runs in whichever range the row's ``gsel`` sets, and
every term comes from the blocks in that range: the loads whole, half of
C1 switched out, the extra LO shunt switched in and the second bleed
section on. You get the second range's figures from rows
``model_gain_high``, ``model_agreement_high`` and ``p1db_high_model``.

GSEL reaches every deck
   The bench wrote its parameters at the head of each deck, where the
   deck's own ``.param gsel=0`` further down overrode them, so every deck
   ran in the first range. The bench now takes a deck's default out when
   it sets that parameter, and refuses a default that shares its line with
   another name. Every deck, the transistor gain run and the noise deck
   included, runs with the row's GSEL (0 unless the row sets it).

The load sense follows the range
   The operating-point and core decks read the load current through two
   strips of the load's size. In the second range the whole four-strip
   load is in circuit, so the sense is four strips with the upper two
   shorted in the first range only. The core deck's bleed step now moves
   the second section's gate with the first's; in the first range that
   gate stays at VDD.

The netlist's terms follow the switches
   The offset's load and bleed groups are read from the netlist. Each MOS
   whose gate is on ``gsel`` or ``gselb`` is taken as closed or open from
   GSEL, and the nets that a closed switch joins become one. The load is
   then followed from each output to VDD through the strips that are in
   circuit, and the second bleed section joins the first's group where the
   bias joins its gate to ``vbp``. A core or bias with no device on either
   net fails the bench. In the first range this leaves out the two
   shunted strips, which the offset counted before: the model's offset
   sigma at tt moved from 4.93 to 5.02 mV.

Attempt 1: the pair sweep's knee (fixed)
   In the second range the pair's differential current reaches the quad
   current of about 0.25 mA a side at about 45 mV at the gates, where one
   quad side cuts off. The 10 mV step left too few points inside the
   knee, and the model stopped ("a knee near zero leaves too few points").
   The second range's pair sweep steps by 2.5 mV; the first range keeps
   its 10 mV step and its figures.

Attempt 2: the transistor run's settling (fixed)
   The transistor gain run moved 0.111 % in its load current over the
   20 ns before its window at 80 ns (tt, second range), against the
   bench's 0.1 %. A 200 ns run showed the load current settling with
   about 30 ns: 0.064 % before a window at 100 ns and 0.032 % before one
   at 120 ns. The second range's window starts at 120 ns, so its run is
   160 ns long; the first range keeps 80 ns.

Attempt 3: the buffer sweep's span (fixed, not yet rerun at slow)
   At the slow corner in the second range the model stopped with "buffer:
   1.3 V lies beyond the sweep's 1.2 V", because the doubled loads swing
   the buffer gates further as the model compresses. The second range's
   buffer sweep is 1.6 V wide (commit 1cc71bb); the first range keeps
   1.2 V.

The first range's transistor run at slow does not settle
   At the slow corner in the first range the transistor gain run's load
   current moved 0.112 % over the 20 ns before its 80 ns window, against
   the bench's 0.1 %, so the bench stopped there and gave none of its
   figures (model bench at commit 7587013; the first range's deck is the
   same as before this change). The item stays open.

The model in the second range
   At tt the model reads 16.69 dB against 16.70 dB on its own transistor
   run (0.005 dB apart), P1dB -14.27 dBm and IIP3 -5.46 dBm; at slow_hot
   P1dB -13.65 dBm and IIP3 -4.36 dBm (model bench, extracted core, signoff
   sim at commit 7587013). The first range at tt is unchanged: 13.939 dB,
   0.048 dB from its transistor run, IIP3 +0.10 dBm.

The second range at slow_hot misses 15 dB on its transistors
   At slow_hot the model reads 13.34 dB against 13.37 dB on its own
   transistor run in the second range (0.04 dB apart), so the circuit,
   not the model, misses the 15 dB of ``model_gain_high`` there (commit
   7587013). The first range reads 11.84 dB against 11.81 dB there.

The model bench stopped at slow and fast on this stage's core
   With the drawn replica degeneration, the shorter body and the second
   range's devices, the model bench's first-range transistor run at slow
   moved 0.112% in its load current before its 80 ns window, and at fast
   the pair sweep lifted the cut-off side's source node to 1.94 V, past
   the top of the forced-node sweep. The window now starts at 100 ns, and
   the forced-node sweep runs to one coarse step past the supply. The
   bench then gave the model's figures at slow, fast and fast_low_supply
   (model gain 14.90, 12.81 and 11.86 dB, within 0.02 to 0.14 dB of its
   transistor runs; IIP3 down to -1.68 dBm at fast_low_supply; signoff
   sim, netlists of commit 28ce346).

The recorded gain runs with resistance extracted
   ``make core-rc-gain`` on the netlists of commit cca87fd (the 0.58 pF
   second-range LO shunt of that commit, since returned to 0.29 pF, which
   the first range does not see) read 10.379 and 10.003 dB in the first
   range at slow_hot and fast_low_supply, and 12.528 and 12.252 dB in the
   second. The core configuration's gain bench, the same deck with the
   capacitance-only extraction, read 11.812 and 11.716 dB, so the
   differences are 1.433 and 1.713 dB, and the rows ``gain_rc_margin`` and
   ``gain_rc_margin_slow_hot`` of ``signoff/gilbert_core.toml`` hold the
   capacitance-only gain at 11.713 and 11.433 dB. Each run took about
   2,500 s of ngspice analysis time on a machine loaded two times over.

The first range's skew grew at slow_hot
   The skew bench read 21.9 degrees at slow_hot (netlists of commit
   28ce346) against 18.7 on the third stage's core, past the row's 20.
   The drawn replica degeneration and the shorter body raise the pair's
   gm and the trade lowers the quad current by 4%, so the quad-source pole
   lags the RF more. A longer LO delay would centre it, but it lowers the
   LO swing at the quad gates, and the resistance-extracted gain at
   fast_low_supply has 0.003 dB to spare. The row is listed as open.

Fourth stage: the time step of the whole-circuit benches
--------------------------------------------------------

The figures below come from plain ngspice on decks cut from ``signoff
sim`` run folders of ``signoff/picquad.toml`` at tt (core extracted with
capacitance only, every other block from its schematic), and from
``signoff sim`` of the benches as they stand (commit 19f46ca and later).
Analysis times were read on a machine that ran four to ten other ngspice
runs, so compare the time points.

The step did not follow the maximum step
   A 60 ns cut of the gain deck took 8,285 time points with a 10 ps cap,
   7,526 with 15 ps and 6,937 with 20 ps, about 7 ps a point in each
   case. Two causes set the step. The LO's pulse source sets four
   breakpoints a period, and ngspice restarts each with short steps. With
   any XSPICE device in the circuit (the logic's bridges and its d_cosim
   instance) ngspice lowers trtol from 7 to 1 for the whole circuit,
   which tightens the step that the truncation error allows; an
   ``.option trtol`` does not undo it, the control variable ``xtrtol``
   does. The LO is now a behavioural trapezoid of the same levels and
   50 ps edges behind the same 50 ohm (``bench/lo_drive.spice``), whose
   corners set no breakpoints, and every whole-circuit deck sets
   ``xtrtol=7``.

What the change moved
   On the gain deck from the operating point (190 ns, 10 ps cap, LO
   0.8 V), the time points fell from 26,241 to 19,015 and the gain moved
   from 13.890 to 13.904 dB. The gain bench at tt fell from 617 to 207 s
   of analysis time and read 13.906 dB against 13.891 dB, and the start-up
   stayed at 140 ns. The sign bench at tt fell from 30,525 to 14,291 time
   points and from 254 to 55 s, and its margin read 140.80 mV against
   140.56 mV. The skew bench read 13.99 degrees at tt against 14.5; with
   a 10 ps cap the same deck reads 14.26 degrees, so the skew figures
   carry about half a degree of step error either way.

The gain still depends on the 10 ps cap
   The gain deck from the operating point with the new LO read 13.864,
   13.904, 13.919, 13.973 and 14.007 dB with a 5, 10, 12, 15 and 20 ps
   cap. The gain benches keep 10 ps, which reads about 0.04 dB above the
   5 ps figure, and the sign and skew benches keep 20 ps: a 30 or 40 ps
   cap saved only 18 to 28% of the sign deck's points and moved its margin
   by 1.3%. A 5 ps cap on the skew deck stopped with "timestep too small"
   at the RF phase's turn. The model bench's core transients at 10 ps in
   place of 5 ps moved the model's gain by 0.005 dB and saved little, so
   they keep 5 ps.

A collapsed quad current read as unsettled
   The planted replica fault collapses the quad current to 34 pA, and the
   gain bench's settling check read a 1.46% move of that current and
   stopped the run, so CI counted no catch. Each settling check now divides
   by the value plus 1 uA, which leaves the 0.1% bar on the 400 uA of a
   working circuit unchanged, and the planted fault reads -150.5 dB at tt.

The stuck-open load shunt keeps the first range's gain
   With the shunts' straps left out, the first range read 12.46 dB at tt,
   above the 12 dB of ``gain_typical``, so the clean-clone CI run of
   commit 6644382 saw no catch. Its quad has no headroom (least quad VDS
   -150 mV at the p1db bench's top level), and its compression point
   reads -23.5 dBm at tt, so the fault is aimed at ``p1db``.

A 20 MHz strobe left the benches' test clock
   To save time the sign bench turned the RF over just after its first
   strobe and strobed again 50 ns later, which ended its record at 232 ns
   in place of 282 ns (11,768 time points at tt against 14,291), and the
   skew bench did the same. The benches' stated conditions name a 10 MHz
   test clock, so both benches strobe at 10 MHz again (commit e966322),
   and the clean-clone run of commit 5d04d50 is the only one with the
   faster strobes.

The p1db bench takes a 20 ps step
   The compression point is a ratio of gains, so the step's error in the
   gain mostly cancels. With a 20 ps cap the p1db bench read -9.12 dBm at
   tt against -8.98 dBm with 10 ps, and -13.15 against -13.02 dBm in the
   second range, 0.14 dB lower and so on the safe side, in 25,244 time
   points against 50,049. The benches whose rows judge the gain itself
   keep 10 ps.

Planted runs take one corner where they can
   A fault's planted run repeats its row at every corner of that row. The
   lowpass fault was aimed at ``model_gain``, five model runs of some
   200 s each, and is now aimed at a model row held at tt
   (``model_gain_typical``, the specification's 12 dB), where it reads
   5.00 dB. The self-test's rows at the ends of the temperature range no
   longer repeat slow at -40 C and slow_hot, fast and fast_low_supply at
   85 C, which their own runs already hold.

The second range did not settle in the skew bench at slow
   The clean-clone run of commit e7835cf stopped the skew bench's
   second-range run at slow: its load current moved 0.113% over the 50 ns
   before the quadrature window, against the 0.1% bar, so sign_high and
   skew_high had no figure there. The run of commit 6644382 had read
   0.111% at the same place, so the miss was older than the new LO drive.
   The skew bench's windows now start 40 ns later, so its record ends at
   362 ns. The same run then moved 0.034% and read 111.9 mV and 25.8
   degrees (``signoff sim`` of commit e966322).

The sign-off still exceeds its CPU budget
   The clean-clone ``.ci/run`` of commit e7835cf took 41 minutes on 8
   cores and 15,000 CPU s, 14,789 s of it in the three ``signoff run``\ s,
   that of commit 5d04d50, with the skew bench mended, 39 minutes and
   13,800 CPU s, and that of commit e966322 on a fresh clone, with the
   10 MHz strobes back, 37 minutes and 13,360 CPU s, 13,152 s in the
   ``signoff run``\ s (README, run times), against 10,000 s. Three attempts are recorded. The
   third stage shortened the sign, p1db and core gain benches and split
   the skew from the mismatch samples (an estimated 13,000 to 9,150 s for
   the first range alone). This stage drove the LO without breakpoints
   and kept trtol at 7, which cut the runs two to five times. It then
   took the p1db bench to a 20 ps step, aimed the lowpass fault at one
   corner and dropped the self-test runs that repeated a corner (the
   20 MHz strobes tried beside them were withdrawn). What remains is spread over the
   benches: 35 sign runs of 82 s that the locked rows need, ten model runs
   of 163 s, five gain runs of 265 s with the supply ramp, and the second
   range's range, skew, compression, self-test and model runs that its
   rows need at every corner. Each whole-circuit run from the operating
   point settles for some 150 ns before its first window, because the
   LO's first cycles lift the RF gates about 0.3 mV above ``vrf_cm``, and
   their 5 kohm bias resistors, 3 pF coupling capacitors and the replica
   loop behind them take some 100 ns to bring the load current within
   0.1% (sign bench at tt). A faster settling needs a change of the bias network, which was
   not tried in this stage. The item stays in ``signoff/pending``.

The model's compression point now follows the transistors
   The open item ``model_p1db`` held a 0.60 dB gap at tt (model -7.49 dBm
   against the p1db bench's -8.09 dBm, commit 9f8ca26). In the clean-clone
   run of commit e7835cf the model reads -8.88, -9.90, -9.03, -8.98 and
   -10.32 dBm at tt, slow, slow_hot, fast and fast_low_supply, and the
   p1db bench (20 ps step) -9.12, -10.26, -8.64, -9.37 and -10.75 dBm,
   0.24 to 0.43 dB apart, within the 1 dB that the model's other
   agreement rows allow. The source node's moving pole and the outputs'
   compression with the LO running closed the gap, so the item is closed.

The resistance-extracted gain recorded again
   ``make core-rc-gain`` with the new LO and trtol (commit 4128357) read
   10.387 and 10.012 dB in the first range at slow_hot and
   fast_low_supply, and 12.951 and 12.563 dB in the second. The core
   configuration's gain bench read 11.819 and 11.728 dB with the
   capacitance-only extraction (``signoff sim``), so the differences are
   1.432 and 1.716 dB. ``gain_rc_margin`` now holds the capacitance-only
   gain at 11.716 dB, and ``gain_rc_margin_slow_hot`` keeps 11.433 dB, the
   larger of its two recordings.

Fourth stage: the crossings
---------------------------

``make crossings`` ran once outside CI on the design of commit 00eb16a
(benches of commit 19f46ca and later): the gain bench's circuit from the
operating point (``bench/model_gain.spice``, bench ``gain_op``) in both
ranges and the skew deck ``bench/crossings/skew_op.spice`` in the first
range, with the core extracted with capacitance only and every other block
on its schematic, and the quad-current bench with the core extracted with
resistance in both ranges. Each runs at every crossing of process (tt, ss,
ff), passives (low, high), supply (1.62, 1.8, 1.98 V) and temperature
(-40, 27, 85 C). The tables below were printed from the runs by
``tools/crossings_table.py`` from ``spec/values.csv``.

The first range held 10 dB at every crossing. Its least gain, 11.68 dB,
is at ff, passives low, 1.62 V and 85 C, 0.05 dB below the corner
fast_low_supply (passives high), so that crossing is the least gain of the
fast devices. First range, gain (dB):

.. list-table::
   :header-rows: 1

   * - Process, passives
     - -40 C, 1.62 V
     - -40 C, 1.8 V
     - -40 C, 1.98 V
     - 27 C, 1.62 V
     - 27 C, 1.8 V
     - 27 C, 1.98 V
     - 85 C, 1.62 V
     - 85 C, 1.8 V
     - 85 C, 1.98 V
   * - tt, high
     - 14.89
     - 15.38
     - 15.69
     - 13.58
     - 14.03
     - 14.33
     - 12.49
     - 12.92
     - 13.22
   * - tt, low
     - 14.14
     - 14.68
     - 14.97
     - 12.84
     - 13.33
     - 13.61
     - 11.80
     - 12.26
     - 12.54
   * - ss, high
     - 14.93
     - 15.47
     - 15.70
     - 13.74
     - 14.21
     - 14.43
     - 12.73
     - 13.17
     - 13.41
   * - ss, low
     - 13.97
     - 14.58
     - 14.79
     - 12.78
     - 13.30
     - 13.52
     - 11.82
     - 12.29
     - 12.50
   * - ff, high
     - 14.76
     - 15.32
     - 15.86
     - 13.22
     - 13.81
     - 14.37
     - 11.73
     - 12.35
     - 12.96
   * - ff, low
     - 14.44
     - 14.99
     - 15.37
     - 13.01
     - 13.57
     - 13.98
     - 11.68
     - 12.26
     - 12.71


Because the crossing ff, passives low, 85 C, 1.62 V reads below the corner
in the capacitance-only extraction, its gain was also run with the core
extracted with resistance (the core configuration's gain deck from the
operating point, ``signoff sim`` of commit 00eb16a): 10.094 dB, against
10.012 dB at fast_low_supply, and 10.345 dB at tt, passives low, 85 C,
1.62 V. The corner fast_low_supply stays the least resistance-extracted
gain.

The second range missed 15 dB at the six crossings at 85 C and 1.62 V,
one for each process and passives setting, down to 13.79 dB at ss,
passives low, which is the corner slow_hot. This is the miss that
``gain_high`` lists. Second range, gain (dB):

.. list-table::
   :header-rows: 1

   * - Process, passives
     - -40 C, 1.62 V
     - -40 C, 1.8 V
     - -40 C, 1.98 V
     - 27 C, 1.62 V
     - 27 C, 1.8 V
     - 27 C, 1.98 V
     - 85 C, 1.62 V
     - 85 C, 1.8 V
     - 85 C, 1.98 V
   * - tt, high
     - 17.81
     - 18.63
     - 19.06
     - 16.13
     - 16.94
     - 17.36
     - 14.73
     - 15.50
     - 15.91
   * - tt, low
     - 17.41
     - 18.35
     - 18.76
     - 15.68
     - 16.62
     - 17.03
     - 14.26
     - 15.17
     - 15.59
   * - ss, high
     - 17.35
     - 18.63
     - 18.98
     - 15.84
     - 17.05
     - 17.38
     - 14.58
     - 15.69
     - 16.02
   * - ss, low
     - 16.71
     - 18.08
     - 18.43
     - 15.10
     - 16.41
     - 16.77
     - 13.79
     - 15.01
     - 15.37
   * - ff, high
     - 18.16
     - 18.76
     - 19.39
     - 16.29
     - 16.95
     - 17.59
     - 14.48
     - 15.20
     - 15.87
   * - ff, low
     - 18.10
     - 18.85
     - 19.36
     - 16.29
     - 17.09
     - 17.62
     - 14.62
     - 15.46
     - 16.02


The first range's skew missed 20 degrees at five crossings, all at
1.62 V with passives low, up to 21.5 degrees at the corner slow_hot, the
miss that the row ``skew`` lists. Skew (degrees):

.. list-table::
   :header-rows: 1

   * - Process, passives
     - -40 C, 1.62 V
     - -40 C, 1.8 V
     - -40 C, 1.98 V
     - 27 C, 1.62 V
     - 27 C, 1.8 V
     - 27 C, 1.98 V
     - 85 C, 1.62 V
     - 85 C, 1.8 V
     - 85 C, 1.98 V
   * - tt, high
     - 12.2
     - 8.6
     - 8.0
     - 12.3
     - 9.4
     - 8.8
     - 12.2
     - 9.9
     - 9.2
   * - tt, low
     - 19.6
     - 16.3
     - 15.6
     - 20.2
     - 17.5
     - 16.8
     - 20.6
     - 18.3
     - 17.7
   * - ss, high
     - 13.6
     - 9.4
     - 8.7
     - 13.4
     - 10.1
     - 9.4
     - 13.1
     - 10.4
     - 9.8
   * - ss, low
     - 21.1
     - 17.2
     - 16.5
     - 21.4
     - 18.2
     - 17.5
     - 21.5
     - 18.9
     - 18.3
   * - ff, high
     - 10.4
     - 7.4
     - 6.9
     - 10.8
     - 8.4
     - 7.9
     - 10.7
     - 8.8
     - 8.3
   * - ff, low
     - 17.5
     - 14.7
     - 14.2
     - 18.5
     - 16.2
     - 15.7
     - 19.0
     - 17.1
     - 16.6


The quad carried the -12 dBm peak with its standing current at every
crossing, the least k being 1.05 at ff, passives low, -40 C, 1.62 V.
First range, k with resistance extracted:

.. list-table::
   :header-rows: 1

   * - Process, passives
     - -40 C, 1.62 V
     - -40 C, 1.8 V
     - -40 C, 1.98 V
     - 27 C, 1.62 V
     - 27 C, 1.8 V
     - 27 C, 1.98 V
     - 85 C, 1.62 V
     - 85 C, 1.8 V
     - 85 C, 1.98 V
   * - tt, high
     - 1.15
     - 1.23
     - 1.17
     - 1.28
     - 1.33
     - 1.27
     - 1.42
     - 1.45
     - 1.38
   * - tt, low
     - 1.05
     - 1.10
     - 1.10
     - 1.16
     - 1.20
     - 1.20
     - 1.26
     - 1.30
     - 1.30
   * - ss, high
     - 1.12
     - 1.20
     - 1.16
     - 1.25
     - 1.31
     - 1.28
     - 1.39
     - 1.43
     - 1.39
   * - ss, low
     - 1.06
     - 1.12
     - 1.12
     - 1.17
     - 1.23
     - 1.23
     - 1.28
     - 1.33
     - 1.33
   * - ff, high
     - 1.25
     - 1.30
     - 1.20
     - 1.37
     - 1.39
     - 1.29
     - 1.52
     - 1.52
     - 1.41
   * - ff, low
     - 1.05
     - 1.08
     - 1.08
     - 1.15
     - 1.18
     - 1.17
     - 1.26
     - 1.28
     - 1.27


In the second range at the -18 dBm peak the least k was 1.04, at ss,
passives low, -40 C, 1.62 V. Second range, k with resistance extracted:

.. list-table::
   :header-rows: 1

   * - Process, passives
     - -40 C, 1.62 V
     - -40 C, 1.8 V
     - -40 C, 1.98 V
     - 27 C, 1.62 V
     - 27 C, 1.8 V
     - 27 C, 1.98 V
     - 85 C, 1.62 V
     - 85 C, 1.8 V
     - 85 C, 1.98 V
   * - tt, high
     - 1.11
     - 1.21
     - 1.18
     - 1.23
     - 1.34
     - 1.30
     - 1.38
     - 1.47
     - 1.42
   * - tt, low
     - 1.08
     - 1.19
     - 1.18
     - 1.18
     - 1.29
     - 1.29
     - 1.28
     - 1.38
     - 1.38
   * - ss, high
     - 1.07
     - 1.19
     - 1.17
     - 1.18
     - 1.32
     - 1.30
     - 1.32
     - 1.45
     - 1.42
   * - ss, low
     - 1.04
     - 1.16
     - 1.17
     - 1.13
     - 1.27
     - 1.28
     - 1.23
     - 1.36
     - 1.38
   * - ff, high
     - 1.15
     - 1.25
     - 1.19
     - 1.29
     - 1.37
     - 1.30
     - 1.46
     - 1.52
     - 1.43
   * - ff, low
     - 1.10
     - 1.18
     - 1.17
     - 1.21
     - 1.28
     - 1.27
     - 1.31
     - 1.38
     - 1.37


Fourth stage: tools and documents
---------------------------------

The crossings target stopped after its first configuration
   ``make crossings`` ran its two ``signoff sim`` commands as separate
   recipe lines, and the first exits non-zero when a crossing misses a
   row (the second range's gain and the skew did), so the quad-current
   crossings never ran. The target now runs both and fails at the end if
   either missed.

The two-tone curve looked for a log that a command does not write
   ``tools/datasheet_plots.py`` read the transistors' two-tone products
   from ``run.log``, but the two_tone bench is a command, whose log signoff
   names ``command.log``, so ``make datasheet-plots`` failed on the first
   real run folder. It now reads ``command.log``, and its test writes that
   file.

The crossings table parsed run folders
   The first ``tools/crossings_table.py`` read each run's logs and took the
   corner and settings from the folder's name, and missed the second
   range's runs, whose names carry ``gsel`` before the temperature. It now
   reads ``spec/values.csv``, where signoff already lists every row's value
   by place, and prints the same tables.

Three tables in these notes did not parse
   docutils found the third stage's gain table at the crossings empty, its
   k table without its directive (the crossing gains stood under it), and
   the pulse-stream table's border one column short. The gains now stand
   under their heading, the lost k table is named as lost, and the border
   is mended.


Fifth stage: the range pin and the run time
-------------------------------------------

GSEL was a latch that a logic cell could not set
   The bias listed the pin ``GSEL`` and its buffer's output ``gsel`` as two
   ports, and the top level tied the pin and the net ``gsel`` to them.
   ngspice folds node names to lower case, so the two were one node, and
   XMgi1/XMgi2 with XMgb1/XMgb2 closed a latch on the pin. Every bench
   drove GSEL from an ideal source, or through 1 kohm, which overpowered
   the latch's output devices. The gain, p1db and gain_op benches now hold
   GSEL with a sky130_fd_sc_hd__buf_1 on VDD and VSS, and the gsel_drive
   bench drives it low, high and low with one after a 10 ns supply ramp. On
   the netlists of commit 0eb9af0 (``signoff sim`` at the corner named,
   core extracted, every other block on its schematic) GSEL latched high at
   1.59 V at tt and 1.74 V at fast with the cell driving it low, with 224
   and 298 uA in the cell's output, and at slow it stayed at 20 mV while
   the cell drove it high. The p1db bench at tt settled in the second range
   and read -13.09 dBm against -12 dBm. The gain bench at fast also settled
   in the second range, at 16.02 dB, so its row, a least gain, did not see
   the fault; the drawn core's gain bench, which starts from the operating
   point, did not settle at fast (the output common mode moved 8% in 50
   ns). The buffered copy is now ``gsel_buf`` in the bias's ports, its
   devices and the top level, and the input network and the core take it by
   position, so the pin drives only the gates of XMgi1 and XMgi2; the model
   bench's switch map reads ``gsel_buf`` as GSEL. No drawn net changed.
   With the fix (``signoff sim`` on this stage's netlists) the gsel_drive
   bench puts GSEL within 0.00001% of VDD of the cell's level at the five
   corners with at most 5.6 pA in the cell's output, the p1db bench at tt
   reads -9.12 dBm and the gain bench at fast 12.71 dB, as with the ideal
   source, and the range, selftest and model benches at tt read as before
   (range change 100 and 20 ns, test gain step 5.22 dB, model gain 13.94
   dB). The rows ``gsel_follows_cell``, ``gsel_cell_current`` and
   ``p1db_gsel_cell_typical`` stay to guard it.

The CPU budget's miss was the machine's load
   The fresh-clone ``.ci/run`` of commit 9a491ae took 18 minutes on 8
   cores and 5,828 CPU s, 5,666 s of it in the three ``signoff run``\ s,
   against 13,360 s for commit e966322, whose benches differ only in the
   GSEL drive. Every bench's runs read about 2.3 times less (the sign
   deck 30 s a run against 82 s). The sign deck at tt of commit 0eb9af0
   and of commit 9a491ae, run side by side with ``signoff sim``, took
   28.6 and 28.9 s, so the earlier figures came from a busier machine,
   where eight runs at a time share its cores, and not from the design.
   The budget of 10,000 CPU s and the aim of 30 minutes hold in the run
   of commit 9a491ae, and ``ci_time`` has left ``signoff/pending``. A
   machine whose cores are shared can still read it high.

GSEL at the crossings
   The gsel_drive bench ran at the 54 crossings of process and passives
   (tt, ss and ff, passives low and high), supply (1.62, 1.8 and 1.98 V)
   and temperature (-40, 27 and 85 C), ``signoff sim
   bench/crossings/crossings.toml gsel_drive`` on the netlists of commit
   9a491ae, core extracted, now part of ``make crossings``. GSEL followed the cell at
   every crossing. The bias's replica loop ran there too, in both ranges
   (``signoff sim bench/crossings/crossings.toml bias_loop`` on the
   netlists of commit 9a491ae), and its impedance at ``vrf_cm`` showed no peak above
   its low-frequency value at any of the 108 runs. The table gives the
   worst of the nine supply and temperature crossings at each setting.

   .. list-table::
      :header-rows: 1

      * - Process and passives
        - GSEL's distance from the cell's level (% of VDD)
        - Static current in the cell's output (pA)
        - Replica loop peaking, both ranges (dB)
      * - tt, low
        - 0.0000014
        - 2.4
        - 0
      * - tt, high
        - 0.0000012
        - 2.0
        - 0
      * - ss, low
        - 0.0000028
        - 11.0
        - 0
      * - ss, high
        - 0.0000034
        - 16.8
        - 0
      * - ff, low
        - 0.0000061
        - 0.7
        - 0
      * - ff, high
        - 0.0000061
        - 1.1
        - 0
