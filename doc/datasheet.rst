Picquad datasheet
=================

Picquad is a SKY130 hard block for the receive path of a UWB impulse-radar
sensor. It multiplies the received pulse stream (RF) by its delayed copy
(LO) in a double-balanced Gilbert cell and gives you a bipolar zero-IF
output for your detector. PMOS bleed sources supply part of the
transconductor current, so the switching quad commutates less current and
the loads can be larger for gain. A DC self-test lets a production tester
check all four quadrants with DC levels and a slow clock.

.. code-block:: text

    IREF 20 uA -> [bias] -- vrf_cm vlo_cm vbp vbpc vbn vtn ----------------------+
                                                                                |
    RFP/RFN -> [input_network] -> gp/gn --+                                     |
                     ^                    +-> [gilbert_core] -> op/on -> [lowpass] -> bp/bn -> [buffer] -> OUTP/OUTN
    LOP/LON -> [input_network] -> lp/ln --+    pair, Rdeg, quad,                                   |
                     ^                          bleed, loads                                       v
                [testmux] <- test_en rf_pol lo_pol -- [selftest logic] <- comp_dec -- [comparator] <- comp_clk
                                                           ^ TCLK TRST_N TEST   -> SIG[3:0] PASS DONE DEC

With RF and LO at the same frequency, the DC output is the conversion gain
times the RF amplitude times the cosine of their phase difference, so the
sign of OUTP minus OUTN tells you whether the received pulse correlates
with its copy. In normal operation each high phase of TCLK strobes the
block's comparator, and DEC gives you that sign as a logic level. The
comparator's input filter averages the output over about 10 ns. The
output's offset is not trimmed, and between pulses the quad sits at
balance, so the offset reaches the comparator unchopped: with a pulse
stream DEC reads the correlation plus that offset, and it follows the
correlation's sign only where the pulses give the comparator more than
the offset. Allow 50 ns after a change of sign before the strobe that
must read it.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - IREF
     - input
     - 20 uA reference current into the block
   * - RFP, RFN
     - input
     - RF from the LNA, AC-coupled inside the block, 100 ohm differential source
   * - LOP, LON
     - input
     - Delayed copy, AC-coupled inside the block, 0.8 V peak-to-peak differential at 3.0 GHz
   * - OUTP, OUTN
     - output
     - Buffered zero-IF output
   * - TCLK
     - input
     - Test clock, 10 MHz. In normal operation each high phase strobes the comparator.
   * - TRST_N
     - input
     - Test reset, active low
   * - TEST
     - input
     - High starts the self-test and holds test mode
   * - SIG[3:0]
     - output
     - Comparator decisions of the four quadrant states
   * - PASS, DONE
     - output
     - Signature matched, sequence finished
   * - DEC
     - output
     - Latched comparator decision, high when OUTP is above OUTN, averaged over about 10 ns
   * - GSEL
     - input
     - Gain range, a static CMOS level into the gates of one inverter: low for the first range, high for the second, about 2 to 3 dB more gain

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - Reference current
     - 20 uA into IREF
   * - RF input
     - 3.1 GHz for the gain figures, from 100 ohm differential. Input dBm are referred to 100 ohm differential at RFP and RFN, so -12 dBm is 112 mV peak.
   * - LO input
     - 3.0 GHz, 0.8 V peak-to-peak differential from a 100 ohm driver with 50 ps edges
   * - Output load
     - 250 fF on each of OUTP and OUTN, with the block's comparator
   * - TCLK
     - 10 MHz, or held low when you need no decision

The corners behind every table are tt (1.8 V, 27 C), slow (ss, 1.62 V,
-40 C, resistors and capacitors high), slow_hot (ss, 1.62 V, 85 C, low),
fast (ff, 1.98 V, 85 C, low) and fast_low_supply (ff, 1.62 V, 85 C, high).
Mismatch figures come from 30 fixed-seed samples at tt.

Electrical characteristics
--------------------------

The table below was printed by ``tools/datasheet_table.py`` (``make
datasheet-table``) from the runs named here. Each row gives the least and
greatest value over the corners and samples that the runs held, with the
corner where each was found, and says whether the figure comes from the
extracted Gilbert core (every other block from its schematic), from the
behavioural model, or from the self-test logic's RTL. Gain is the
differential output at the buffer over the differential input at the
pins.

Every figure of the specification's rows comes from ``signoff run
signoff/picquad.toml`` in ``.ci/run`` on a fresh clone of commit 9a491ae on 2026-12-22, at
the five corners, at both ends of the temperature range where a row asks
for them, and over 30 fixed-seed mismatch samples at tt. The supply
figures come from two runs of ``bench/datasheet/datasheet.toml`` at tt
(``build/datasheet/supply_1m`` and ``build/datasheet/supply_mismatch``), which
the section on supply rejection describes.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - Limit
     - Minimum
     - Typical (tt)
     - Maximum
     - Samples
     - Source
   * - Conversion gain, RF 3.1 GHz to IF 100 MHz, at the buffer output
     - dB
     - at least 12
     - 13.91 (tt)
     - 13.91
     - 13.91 (tt)
     -
     - extracted core
   * - Conversion gain, RF 3.1 GHz to IF 100 MHz, extracted core once drawn
     - dB
     - at least 10
     - 11.73 (fast_low_supply)
     - 13.91
     - 14.94 (slow)
     -
     - extracted core
   * - Input 1 dB compression point, 100 ohm differential at the input pins
     - dBm
     - at least -12
     - -10.74 (fast_low_supply)
     - -9.121
     - -8.63 (slow_hot)
     -
     - extracted core
   * - IIP3 from the model, two tones giving 100 and 110 MHz IF
     - dBm
     - at least -3
     - -1.679 (fast_low_supply)
     - 0.09754
     - 0.09754 (tt)
     -
     - model
   * - Zero-IF sign test at -24 dBm: smaller correct-sign DC output of the in-phase and anti-phase runs
     - mV
     - at least 5
     - 104.5 (slow_hot)
     - 140.8
     - 165.4 (slow)
     -
     - extracted core
   * - Zero-IF sign test: correct comparator decisions, of two
     -
     - at least 2
     - 2 (tt)
     - 2
     - 2 (tt)
     -
     - extracted core
   * - Zero-IF sign test margin over fixed-seed mismatch samples
     - mV
     - at least 5
     - 120.9 (tt sample 3)
     -
     - 142.7 (tt sample 24)
     - 30
     - extracted core
   * - Zero-IF sign test decisions over fixed-seed mismatch samples
     -
     - at least 2
     - 2 (tt sample 1)
     -
     - 2 (tt sample 1)
     - 30
     - extracted core
   * - Self-test with DC levels and a 10 MHz clock: pass flag raised
     -
     - at least 1
     - 1 (tt)
     - 1
     - 1 (tt)
     -
     - extracted core
   * - Self-test signature bits that differ from the four-quadrant sign table
     -
     - at most 0
     - 0 (tt)
     - 0
     - 0 (tt)
     -
     - extracted core
   * - Test clocks from reset release to the pass flag
     -
     - at most 32
     - 18 (tt)
     - 18
     - 18 (tt)
     -
     - extracted core
   * - Total power in normal operation
     - mW
     - at most 10
     - 5.242 (tt)
     - 5.242
     - 5.242 (tt)
     -
     - extracted core
   * - Model conversion gain against the transistors at the same corner
     - dB
     - at most 1
     - 0.02106 (slow_hot)
     - 0.03529
     - 0.1302 (fast_low_supply)
     -
     - model
   * - IIP3 from the model
     - dBm
     - at least 0 (stretch)
     - -1.679 (fast_low_supply)
     - 0.09754
     - 0.09754 (tt)
     -
     - model
   * - Differential output noise at 1 MHz, an estimate from .noise with the quad frozen
     - nV/rtHz
     - at most 20 (stretch)
     - 37.39 (slow_hot)
     - 40.25
     - 44.13 (fast_low_supply)
     -
     - extracted core
   * - Self-checking logic bench and reset test in Icarus
     -
     - at most 0
     - 0 (tt)
     - 0
     - 0 (tt)
     -
     - RTL
   * - Worst setup slack of the routed logic at the slow and fast corners with 5% derate
     - ns
     - at least 0
     - 47.9 (tt)
     - 47.9
     - 47.9 (tt)
     -
     - routed logic
   * - Worst hold slack of the routed logic at the slow and fast corners with 5% derate
     - ns
     - at least 0
     - 0.206 (tt)
     - 0.206
     - 0.206 (tt)
     -
     - routed logic
   * - Routing and DRC violations left by the flow
     -
     - at most 0
     - 0 (tt)
     - 0
     - 0 (tt)
     -
     - routed logic
   * - Conversion gain from the model, RF 3.1 GHz to IF 100 MHz
     - dB
     - at least 10
     - 11.84 (slow_hot)
     - 13.94
     - 14.9 (slow)
     -
     - model
   * - Model gain from its DC-derived terms alone against the transistors at the same corner
     - dB
     - at most 1 (stretch)
     - 0.4609 (slow_hot)
     - 0.6816
     - 1.207 (fast_low_supply)
     -
     - model
   * - Conversion gain from the model in the second range, RF 3.1 GHz to IF 100 MHz
     - dB
     - at least 15
     - 13.75 (slow_hot gsel=1)
     - 17.05
     - 17.24 (slow gsel=1)
     -
     - model
   * - Model conversion gain in the second range against its transistor run at the same corner
     - dB
     - at most 1
     - 0.008717 (tt gsel=1)
     - 0.008717
     - 0.1069 (slow gsel=1)
     -
     - model
   * - Input 1 dB compression point from the model in the second range
     - dBm
     - at least -18
     - -15.73 (slow gsel=1)
     - -13.97
     - -13.45 (slow_hot gsel=1)
     -
     - model
   * - Conversion gain from the model at the typical corner
     - dB
     - at least 12
     - 13.94 (tt)
     - 13.94
     - 13.94 (tt)
     -
     - model
   * - IIP3 from a two-tone transistor run of the whole circuit, worse product
     - dBm
     - at least -3
     - -1.325 (fast_low_supply)
     - 0.233
     - 0.233 (tt)
     -
     - extracted core
   * - Model IIP3 against the two-tone transistor run at the same corner
     - dB
     - at most 1 (stretch)
     - 0.1354 (tt)
     - 0.1354
     - 0.3547 (fast_low_supply)
     -
     - extracted core
   * - Correct sense-mode decisions of eight BPSK pulse-stream bits
     -
     - at least 8
     - 8 (tt)
     - 8
     - 8 (tt)
     -
     - extracted core
   * - Least correct-sign input of the comparator at the strobe, pulse stream
     - mV
     - at least 5 (stretch)
     - 21.73 (slow_hot)
     - 29.33
     - 36.17 (slow)
     -
     - extracted core
   * - Gain within 0.1 dB of its settled value after a 100 ns supply ramp
     - ns
     - at most 300
     - 100 (fast)
     - 140
     - 210 (slow)
     -
     - extracted core
   * - Conversion gain with the LO at 0.6 V peak-to-peak differential
     - dB
     - at least 12 (stretch)
     - 13.13 (tt lo_vpp=0.6)
     - 13.13
     - 13.13 (tt lo_vpp=0.6)
     -
     - extracted core
   * - Conversion gain with the LO at 1.0 V peak-to-peak differential
     - dB
     - at least 12 (stretch)
     - 14.25 (tt lo_vpp=1.0)
     - 14.25
     - 14.25 (tt lo_vpp=1.0)
     -
     - extracted core
   * - RF-to-LO skew at 3.0 GHz, positive where the RF path lags
     - deg
     - -20 to 20
     - 10.85 (fast_low_supply)
     - 13.99
     - 21.59 (slow_hot)
     -
     - extracted core
   * - Comparator decision after the strobe's rising edge, sign test input
     - ns
     - at most 10
     - 0.498 (fast)
     - 0.5638
     - 0.8679 (slow_hot)
     -
     - extracted core
   * - Zero-IF sign test margin at the fast corner and -40 C
     - mV
     - at least 5
     - 161.5 (fast temp=-40)
     -
     - 161.5 (fast temp=-40)
     -
     - extracted core
   * - Zero-IF sign test decisions at the fast corner and -40 C
     -
     - at least 2
     - 2 (fast temp=-40)
     -
     - 2 (fast temp=-40)
     -
     - extracted core
   * - Comparator decision time at the fast corner and -40 C
     - ns
     - at most 10
     - 0.4244 (fast temp=-40)
     -
     - 0.4244 (fast temp=-40)
     -
     - extracted core
   * - Self-test pass flag at the cold end of the temperature range
     -
     - at least 1
     - 1 (tt temp=-40)
     - 1
     - 1 (tt temp=-40)
     -
     - extracted core
   * - Self-test pass flag at the hot end of the temperature range
     -
     - at least 1
     - 1 (tt temp=85)
     - 1
     - 1 (tt temp=85)
     -
     - extracted core
   * - Self-test signature errors at the cold end of the temperature range
     -
     - at most 0
     - 0 (tt temp=-40)
     - 0
     - 0 (tt temp=-40)
     -
     - extracted core
   * - Self-test signature errors at the hot end of the temperature range
     -
     - at most 0
     - 0 (tt temp=85)
     - 0
     - 0 (tt temp=85)
     -
     - extracted core
   * - Test clocks to the pass flag at the cold end of the temperature range
     -
     - at most 32
     - 18 (tt temp=-40)
     - 18
     - 18 (tt temp=-40)
     -
     - extracted core
   * - Test clocks to the pass flag at the hot end of the temperature range
     -
     - at most 32
     - 18 (tt temp=85)
     - 18
     - 18 (tt temp=85)
     -
     - extracted core
   * - Peaking of the impedance at vrf_cm above its low-frequency value
     - dB
     - at most 1
     - 0 (tt)
     - 0
     - 0 (tt)
     -
     - extracted core
   * - Peaking of the impedance at vrf_cm at both ends of the temperature range
     - dB
     - at most 1
     - 0 (tt temp=-40)
     -
     - 0 (tt temp=-40)
     -
     - extracted core
   * - Peaking of the transfer from vrf_cm to the RF copy's mid tap in test mode, worst polarity state
     - dB
     - at most 1
     - 0 (tt)
     - 0
     - 0 (tt)
     -
     - extracted core
   * - Peaking of the transfer from vlo_cm to the LO copy's mid tap in test mode, worst polarity state
     - dB
     - at most 1
     - 0 (tt)
     - 0
     - 0 (tt)
     -
     - extracted core
   * - Phase margin of the RF copy buffer, estimated from its closed-loop transfer (reads low)
     - deg
     - at least 60
     - 90.53 (fast)
     - 92.94
     - 95.45 (slow)
     -
     - extracted core
   * - Phase margin of the LO copy buffer, estimated from its closed-loop transfer (reads low)
     - deg
     - at least 60
     - 76.81 (fast)
     - 79.88
     - 84.44 (slow)
     -
     - extracted core
   * - Quad standing current over the pair's swing at the -12 dBm peak, capacitance-only extraction (printed)
     -
     - at least 1 (stretch)
     - 1.054 (slow)
     - 1.085
     - 1.371 (fast_low_supply)
     -
     - extracted core
   * - Quad current a side, I_Q, capacitance-only extraction (printed)
     - uA
     - at least 10 (stretch)
     - 376.4 (slow)
     - 427.6
     - 435.2 (fast)
     -
     - extracted core
   * - Quad current a side in the second range, capacitance-only extraction (printed)
     - uA
     - at least 10 (stretch)
     - 146.4 (slow gsel=1 vpeak=0.028)
     - 201.6
     - 207.5 (fast gsel=1 vpeak=0.028)
     -
     - extracted core
   * - Conversion gain in the second range, GSEL high
     - dB
     - at least 15
     - 13.79 (slow_hot)
     - 17.05
     - 17.34 (slow)
     -
     - extracted core
   * - Conversion gain in the second range at the typical corner
     - dB
     - at least 17
     - 17.05 (tt)
     - 17.05
     - 17.05 (tt)
     -
     - extracted core
   * - Second range's gain over the first's, same run
     - dB
     - at least 5
     - 1.971 (slow_hot)
     - 3.142
     - 3.326 (fast)
     -
     - extracted core
   * - Gain within 0.1 dB of its settled value after GSEL rises
     - ns
     - at most 300
     - 70 (fast_low_supply)
     - 100
     - 120 (slow)
     -
     - extracted core
   * - Gain within 0.1 dB of its settled value after GSEL falls
     - ns
     - at most 300
     - 20 (tt)
     - 20
     - 50 (slow)
     -
     - extracted core
   * - Total power in the second range
     - mW
     - at most 10
     - 5.208 (tt)
     - 5.208
     - 5.208 (tt)
     -
     - extracted core
   * - Self-test pass flag in the second range
     -
     - at least 1
     - 1 (tt gsel=1)
     - 1
     - 1 (tt gsel=1)
     -
     - extracted core
   * - Self-test signature errors in the second range
     -
     - at most 0
     - 0 (tt gsel=1)
     - 0
     - 0 (tt gsel=1)
     -
     - extracted core
   * - Test clocks to the pass flag in the second range
     -
     - at most 32
     - 18 (tt gsel=1)
     - 18
     - 18 (tt gsel=1)
     -
     - extracted core
   * - Test mode's DC output difference, GSEL high over GSEL low, state 00
     - dB
     - at least 4
     - 4.802 (slow_hot)
     - 5.22
     - 5.22 (tt)
     -
     - extracted core
   * - Zero-IF sign test margin in the second range at -30 dBm
     - mV
     - at least 5
     - 60.53 (slow_hot arf=0.01414 gsel=1)
     - 102
     - 111.9 (slow arf=0.01414 gsel=1)
     -
     - extracted core
   * - Zero-IF sign test decisions in the second range at -30 dBm, of two
     -
     - at least 2
     - 2 (tt arf=0.01414 gsel=1)
     - 2
     - 2 (tt arf=0.01414 gsel=1)
     -
     - extracted core
   * - RF-to-LO skew at 3.0 GHz in the second range at -30 dBm, positive where the RF path lags
     - deg
     - -20 to 20
     - 22.2 (fast_low_supply arf=0.01414 gsel=1)
     - 23.3
     - 35.87 (slow_hot arf=0.01414 gsel=1)
     -
     - extracted core
   * - Input 1 dB compression point in the second range
     - dBm
     - at least -18
     - -14.7 (slow ampscale=0.398 gsel=1)
     -
     - -14.1 (fast_low_supply ampscale=0.398 gsel=1)
     -
     - extracted core
   * - GSEL's distance from the level of a sky130_fd_sc_hd__buf_1 driving it low, high and low after a 10 ns supply ramp, worst of the three, in percent of VDD
     - %
     - at most 10
     - 6.398e-07 (tt)
     - 6.398e-07
     - 6.094e-06 (fast)
     -
     - extracted core
   * - Static current in the output of the sky130_fd_sc_hd__buf_1 driving GSEL, worst of the three levels
     - uA
     - at most 1
     - 4.31e-07 (fast_low_supply)
     - 1.213e-06
     - 5.625e-06 (slow_hot)
     -
     - extracted core
   * - Input 1 dB compression point at tt with GSEL held low by a sky130_fd_sc_hd__buf_1
     - dBm
     - at least -12
     - -9.121 (tt)
     - -9.121
     - -9.121 (tt)
     -
     - extracted core

Test mode
---------

A production tester needs only DC levels and TCLK. You hold RF and LO
quiet, raise TRST_N, then raise TEST. While TEST is high, transmission
gates in the test block connect the RF gates to levels some 12 to 16 mV
either side of their bias and the LO gates to levels far enough apart to switch
the quad fully, with the polarities of the state in hand. The dividers
that make these levels draw current only in test mode. The run starts two
TCLK rising edges after TEST rises. Each state lasts four clocks. The first
three let the output settle, the fourth strobes the comparator in its high
phase, and its decision is stored at the rising edge that ends it.

.. list-table::
   :header-rows: 1

   * - State (RF polarity, LO polarity)
     - Stored in
     - Expected decision
   * - 00
     - SIG[3]
     - 1
   * - 01
     - SIG[2]
     - 0
   * - 10
     - SIG[1]
     - 0
   * - 11
     - SIG[0]
     - 1

DONE rises at the 18th TCLK rising edge after TEST, and PASS with it when
SIG is 1001. TEST low or TRST_N low clears the run at once.

In the selftest bench's runs at tt at 27, -40 and 85 C in the first
range (``signoff sim signoff/picquad.toml selftest --corner tt`` on commit
73b210d, extracted core, logic as RTL through d_cosim) the self-test
passed with no signature error and PASS at the 18th clock. OUTP minus
OUTN at the strobes was at least 326.2 mV (``strobe_diff_min_mv`` at
85 C; 336.8 mV at 27 C and 358.9 mV at -40 C). At the strobes the RF
gates sat 12.2 to 15.9 mV either side of ``vrf_cm`` and the LO gates 176
to 193 mV either side of ``vlo_cm``, and ``vrf_cm`` and ``vlo_cm`` moved
by at most 0.01 mV when TEST rose.

The drawn core
--------------

.. image:: img/gilbert_core.png
   :alt: Gilbert core layout

The Gilbert core (pair, degeneration, quad, bleed sources with their
cascodes, and loads) is drawn by ``layout/gilbert_core.py`` and is
40.5 um by 106.3 um, the bounding box of the GDS that ``make gds`` writes
from the script of commit 7e8e891. From the bottom up you find the
degeneration resistors with the replica's two degeneration strips at the
ends of their row, the interdigitated pair with dummies, the cross-quad
(ABBA over BAAB, dummies at each end), the bleed cascodes and the bleed
sources with the second range's section in the middle of their row, in
one n-well tapped to VDD, the loads in two rows of strips joined head to
head with a dummy strip at each end, and the load shunts in an n-well of
their own at the top.

Gain ranges
-----------

You select the range with GSEL. The first range (GSEL low) is the one
that every row of the specification judges. With GSEL high a second bleed
section takes about half of the quad current, the loads double, half of
the lowpass's first capacitor and an extra LO shunt are switched, and the
pair current stays. The second range gains 2.0 to 3.1 dB more than the
first, short of the 6 dB it was planned for, because the pole at the quad
source node falls with the quad current; the design notes give the runs.
Allow 300 ns after GSEL changes before you read the output.

GSEL drives only the gates of one inverter in the bias, so any logic cell
on VDD and VSS sets it. In the gsel_drive bench a sky130_fd_sc_hd__buf_1
held GSEL low after a 10 ns supply ramp, then high, then low again, each
time within 0.00001% of VDD of its own level and with at most 5.6 pA in
its output, at the five corners (``signoff sim signoff/picquad.toml
gsel_drive`` on commit 73b210d, extracted core).

Curves
------

.. image:: img/p1db.png
   :alt: Output fundamental against input power

The output fundamental at 100 MHz against the RF input at 3.1 GHz, at tt
with the core extracted (p1db bench of ``signoff/picquad.toml`` at tt, a
``signoff sim`` run of commit 19f46ca). The input holds -30 dBm, then
steps from -14 to -4 dBm in 2 dB steps of 50 ns each. The gain falls 1 dB
from its small-signal 13.90 dB at an input of -8.98 dBm, the input P1dB,
against the specification's -12 dBm. The dashed line continues the
small-signal gain. The least quad VDS over the sweep was 268 mV.

.. image:: img/two_tone.png
   :alt: Two-tone products against input power

Two tones of equal level at 3.1 and 3.11 GHz, with the LO at 3.0 GHz,
from the behavioural model at tt (model bench of ``signoff/picquad.toml``
at tt) and, as circles, from a two-tone transistor run of the whole
circuit at two tone levels (two_tone bench at tt), both ``signoff sim``
runs of commit 19f46ca with the core extracted. The fundamental at 100 MHz
and the third-order products at 90 and 120 MHz are drawn against the level
of each tone at the pins. The model's lines of slope 1 and 3 meet at an
IIP3 of +0.10 dBm (the 90 MHz product), and the transistor run reads
+0.23 dBm, with products of slope 2.99 and 2.92, against the
specification's -3 dBm. The same model run gave a gain of 13.94 dB against
13.90 dB from its own transistor run.

.. image:: img/phase.png
   :alt: Zero-IF output against the RF-to-LO phase

The zero-IF output (OUTP minus OUTN) with RF and LO both at exactly
3.0 GHz and the RF at -24 dBm, against the RF's phase ahead of the LO at
the pins, at tt with the core extracted (phase bench of
``bench/datasheet/datasheet.toml`` at tt, a ``signoff sim`` run of commit
19f46ca). Each point is the output averaged over 10 ns after 10 ns of
settling. A cosine fits the twelve points with an amplitude of 145.5 mV
and an offset of 0.16 mV, largest at 14.2 degrees, so the output changes
sign near 104 and 284 degrees. The 14.2 degrees are the RF-to-LO skew,
which the skew bench of ``signoff/picquad.toml`` read as 14.0 degrees at
tt in a run of the same commit. The in-phase output was 141.4 mV, as in
the sign bench of that commit.

Supply rejection
----------------

The loads hang from VDD and the buffer follows them, so the output common
mode follows the supply. The differential output rejects it, apart from
what mismatch converts. The figures below are for 10 mV peak of sine
ripple on VDD at tt, with no RF and the nominal LO, from the supply bench
(``bench/datasheet/supply.spice``) with the core extracted.

.. list-table::
   :header-rows: 1

   * - Ripple frequency
     - Output common-mode ripple
     - Common-mode rejection
     - Differential ripple, no mismatch
     - Differential rejection, no mismatch
     - Differential ripple over 30 samples
   * - 1 MHz
     - 7.75 mV
     - 2.2 dB
     - 0.28 uV
     - 91.1 dB
     - not run
   * - 100 MHz
     - 9.34 mV
     - 0.59 dB
     - 3.6 uV
     - 68.8 dB
     - mean 14.6 uV, sigma 10.4 uV, largest 44.0 uV (47.1 dB)

The 1 MHz figures come from run ``build/datasheet/supply_1m`` and the
100 MHz figures from run ``build/datasheet/supply_mismatch``, whose 30
fixed-seed mismatch samples give the last column. Each run reads the
ripple over one period, checks it against a second window, and fails
when the two differ by more than 2% (or 0.1 uV). The common mode follows
the supply almost fully, so your detector must take the output
differentially. Over the 30 samples the differential rejection at 100 MHz
is at least 47.1 dB. The 1 MHz case was run without mismatch, because one
period of 1 MHz with the LO running costs about ten times the CPU time of
the 100 MHz run (615 s against 41 to 65 s).
