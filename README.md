# Picquad

Picquad is a SKY130 hard block for the receive path of a UWB impulse-radar
sensor. It multiplies the received pulse stream (RF) by its delayed copy (LO)
in a double-balanced Gilbert cell and hands a bipolar zero-IF output to the
detector. PMOS bleed sources supply part of the transconductor current, so
the switching quad commutates less current and the loads can be larger for
gain. A DC self-test lets a production tester check all four quadrants with
DC levels and a slow clock. The block runs from 1.62 to 1.98 V and from -40
to 85 C.

```
 IREF 20 uA -> [bias] -- vrf_cm vlo_cm vbp vbpc vbn vtn ----------------------+
                                                                             |
 RFP/RFN -> [input_network] -> gp/gn --+                                     |
                  ^                    +-> [gilbert_core] -> op/on -> [lowpass] -> bp/bn -> [buffer] -> OUTP/OUTN
 LOP/LON -> [input_network] -> lp/ln --+    pair, Rdeg, quad,                                   |
                  ^                          bleed, loads                                       v
             [testmux] <- test_en rf_pol lo_pol -- [selftest logic] <- comp_dec -- [comparator] <- comp_clk
                                                        ^ TCLK TRST_N TEST   -> SIG[3:0] PASS DONE DEC
```

## Results

Every figure below comes from `signoff run` (signoff 1.6c, ngspice 45) in
`.ci/run` on a clean clone of commit a91a7dc on 2026-12-21. The Gilbert
core is simulated from its extracted layout (Magic, capacitance only), and
every other block from its hand-written schematic, so a figure of the whole
circuit is "extracted core" in the sense of the specification. No figure
comes from a model yet. The corners are tt (1.8 V, 27 C), slow (ss,
1.62 V, -40 C, resistors and capacitors high), slow_hot (ss, 1.62 V, 85 C,
low) and fast (ff, 1.98 V, 85 C, low). Mismatch runs use 30 fixed-seed
samples at tt.

| Figure | Limit | tt | slow | slow_hot | fast | Mismatch (worst of 30) |
|---|---|---|---|---|---|---|
| Conversion gain, 3.1 GHz to 100 MHz (dB) | at least 12 at tt, 10 at every corner | 12.21 | 13.34 | 10.43 | 11.07 |  |
| Input P1dB (dBm) | -12 or better | -8.4 | -9.8 | -7.8 | -8.7 |  |
| Zero-IF sign margin at -24 dBm (mV) | at least 5 | 116.5 | 138.1 | 90.8 | 98.5 | 94.4 |
| Correct sign decisions, of 2 | 2 | 2 | 2 | 2 | 2 | 2 |
| Self-test: PASS, signature errors, clocks to PASS | 1, 0, at most 32 | 1, 0, 18 | 1, 0, 18 | 1, 0, 18 | 1, 0, 18 | |
| Total power (mW) | at most 10 at tt | 5.57 | 4.41 | 4.72 | 6.36 |  |
| Start-up, gain within 0.1 dB after the supply ramp (ns) | at most 300 (project row) | 100 | 170 | 120 | 110 |  |
| RF-to-LO skew at 3.0 GHz (degrees) | -20 to +20 (project row) | 9.3 | 9.4 | 16.8 | 12.2 | 12.7 |
| Comparator decision after the strobe (ns) | at most 10 (project row) | 0.50 | 0.69 | 0.78 | 0.44 | 0.53 |
| Quad current a side, I_Q (uA) | printed | 496 | 422 | 453 | 511 |  |
| Least quad VDS at -12 dBm (mV) | printed | 220 | 107 | 328 | 479 |  |
| Quad standing current over the -12 dBm swing, k | at least 1 (project row) | 1.39 | 1.24 | 1.35 | 1.39 | 1.23 |
| Impedance peaking at vrf_cm (dB) | at most 1 (project row) | 0 | 0 | 0 | 0 |  |
| Test copy loops: peaking (dB), estimated phase margin RF / LO (degrees) | at most 1; at least 60 (project rows) | 0; 93 / 81 | 0; 96 / 86 | 0; 95 / 83 | 0; 91 / 77 | |
| Test mode: vrf_cm and vlo_cm shift when TEST rises (mV) | printed | 0.002, 0.011 | 0.002, 0.010 | 0.002, 0.009 | -0.006, -0.023 | |
| Output noise at 1 MHz, folded estimate (nV/rtHz) | at most 20 (stretch) | 38.6 | 35.9 | 36.2 | 38.6 |  |
| Logic bench failures | 0 | 0 | | | | |

The power, I_Q and least quad VDS are printed at every corner, and the
power is judged at tt only. The noise figure is an estimate from `.noise`
with the quad frozen, folded as the design review describes, because
ngspice has no periodic noise analysis.

The same run held the short benches at both ends of the temperature range
at every corner, and the sign bench at the fast corner and -40 C, where
the output common mode is highest. k was least at slow_hot and -40 C
(1.09), the self-test passed with signature 1001 at clock 18 everywhere,
the replica loop's impedance showed no peaking, and at the fast corner and
-40 C the sign margin was 140.0 mV with both decisions correct, a skew of
12.7 degrees and a 0.37 ns decision. With TEST high the output at the
comparator's input during the strobes was at least 345 mV (slow_hot).
When TEST rose, `vrf_cm` moved by at most 0.006 mV and `vlo_cm` by at most
0.023 mV, and I_Q rose 7 to 13% because of the test levels at the gates.

The rows that are not met yet (the model and the logic flow) are listed in
`signoff/pending`, with the parts of the specification that are not built
yet and the unmet noise stretch row.

### The drawn core

![Gilbert core layout](doc/img/gilbert_core.png)

`layout/gilbert_core.py` draws the pair, degeneration, quad, bleed sources
with their cascodes, and loads, and `make gds` writes
`build/gds/gilbert_core.gds`. The core is 40.5 um by 78.5 um (3178 um2).
From the bottom up you
find the degeneration resistors, the interdigitated pair with dummies, the
cross-quad (ABBA over BAAB, dummies at each end), the bleed cascodes and the
bleed sources in one n-well tapped to VDD, and the interleaved loads with a
dummy strip at each end. `signoff run signoff/gilbert_core.toml` checks it
in the kit's KLayout deck and Magic's full rules, matches it in netgen LVS,
and holds it to the specification's gain row with every other block on its
schematic. In the same CI run both DRC decks found no error, LVS matched,
and the gain row gave 12.21 dB at tt, 13.34 dB at slow, 10.43 dB at
slow_hot and 11.07 dB at fast, as in the whole circuit.

### Planted faults

| Fault | Planted in | Caught by |
|---|---|---|
| `tests/faults/replica_degeneration_decimal.patch` | the bias's replica degeneration, 10 times too long | row `gain_typical`, which read -54.1 dB at tt |
| `tests/faults/quad_gate_swap.patch` | one quad device's gate strap on the other LO phase in the layout script | LVS of the drawn core |
| `tests/faults/degeneration_decimal.patch` | the core's degeneration, 10 times too long in its schematic (the first stage's fault) | LVS of the drawn core |

### Run times

The same CI run took 2328 s of wall time for both `signoff run`s on 8
cores, against the aim of 25 minutes, which it misses. The sign bench
dominates: its 30 mismatch samples run the whole circuit, whose drawn core
is now 106 devices (every finger and dummy apart) and 90 capacitors in
place of the schematic's 16 devices. The CPU time of
each bench, from ngspice's analysis time in each run's log and summed over
the corners, the temperature ends and the mismatch samples, was:

| Configuration | Bench | Runs | CPU s in all | CPU s a run |
|---|---|---|---|---|
| picquad | gain | 4 | 1109 | 277 |
| picquad | p1db | 4 | 2356 | 589 |
| picquad | sign | 35 | 9335 | 267 |
| picquad | selftest | 12 | 277 | 23 |
| picquad | headroom | 42 | 10 | 0.2 |
| picquad | noise | 4 | 8 | 2 |
| picquad | bias_loop | 12 | 2 | 0.2 |
| picquad | testcopy_loop | 4 | 7 | 2 |
| gilbert_core | gain | 4 | 1118 | 280 |

A later CI run on commit 0052d2f, which moved the load strip length into
one bench include, printed the same figures to the last digit and took
3344 s of wall time on the same machine, with nothing else running.

The logic bench runs in Icarus and is not timed there. The planted
circuit fault's rerun of the gain bench took 253 s of wall time and the
two faults caught by LVS 4 s together, all included in the 2328 s.

## Use

You need the tools that the chip machine provides (ngspice 45, Icarus Verilog
13, Magic, netgen and KLayout for the drawn checks, Python 3 with pip, GNU
make and the `signoff` command), and the Python packages numpy, matplotlib,
pytest and gdstk. Two commands do
everything on a fresh machine:

| Command | What it does |
|---|---|
| `make` | Builds the logic, the gm/ID tables and the core's GDS, then runs every bench of the whole circuit at the typical corner and prints the results table. |
| `make test` | Builds everything from source, runs the unit tests, runs `signoff run` whole on `signoff/picquad.toml` and `signoff/gilbert_core.toml`, and prints `signoff/pending`. |

`.ci/run` installs the packages that these commands use and calls
`make test`.

`signoff` is the project's sign-off command, and the project needs it. Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`, which
holds every row not met yet and every part of the specification not built
yet, each with its reason.

## Files

| Folder | Contents |
|---|---|
| `netlist/` | One hand-written subcircuit a block, and the top `picquad.spice` |
| `rtl/` | Self-test controller and its d_cosim wrapper |
| `bench/` | ngspice decks, one a figure, and the logic bench script |
| `measure/` | Post scripts that compute the figures from the waveforms |
| `layout/` | The core's gdstk script and the script that draws its PNG |
| `tools/` | gm/ID table sweep and the bench time report |
| `tb/` | Icarus bench of the self-test logic |
| `tests/` | Unit tests, their cases and the planted faults |
| `signoff/` | The two configurations, the locked limits and the pending list |
| `doc/` | Design review table, design notes, `img/gmid.png` (drawn by `make gmid-plot` from the gm/ID tables) and `img/gilbert_core.png` (drawn by `make layout-plot` from the GDS) |
