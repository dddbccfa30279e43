# Picquad

Picquad is a SKY130 hard block for the receive path of a UWB impulse-radar
sensor. It multiplies the received pulse stream (RF) by its delayed copy (LO)
in a double-balanced Gilbert cell and hands a bipolar zero-IF output to the
detector. PMOS bleed sources supply part of the transconductor current, so
the switching quad commutates less current and the loads can be larger for
gain. GSEL selects a second gain range, in which a second bleed section
takes half of the quad current into doubled loads. A DC self-test lets a
production tester check all four quadrants with DC levels and a slow clock.
The block runs from 1.62 to 1.98 V and from -40 to 85 C.

```
 IREF 20 uA -> [bias] -- vrf_cm vlo_cm vbp vbpc vbn vtn rs vbh gsel_buf ------+
 GSEL -------^
                                                                             |
 RFP/RFN -> [input_network] -> gp/gn --+                                     |
                  ^                    +-> [gilbert_core] -> op/on -> [lowpass] -> bp/bn -> [buffer] -> OUTP/OUTN
 LOP/LON -> [input_network] -> lp/ln --+    pair, Rdeg, quad,                                   |
                  ^                          bleed, loads                                       v
             [testmux] <- test_en rf_pol lo_pol -- [selftest logic] <- comp_dec -- [comparator] <- comp_clk
                                                        ^ TCLK TRST_N TEST   -> SIG[3:0] PASS DONE DEC
```

## Results

The figures below come from the benches' runs at the five corners (tt at
1.8 V and 27 C; slow: ss, 1.62 V, -40 C, resistors and capacitors high;
slow_hot: ss, 1.62 V, 85 C, low; fast: ff, 1.98 V, 85 C, low;
fast_low_supply: ff, 1.62 V, 85 C, high). The Gilbert core is simulated
from its extracted layout and every other block from its hand-written
schematic. "C" is the capacitance-only extraction that the sign-off
simulates and "RC" the extraction with resistance. The C figures and the
model's come from `signoff run` in `.ci/run` on a fresh clone of commit
9a491ae on 2026-12-22. The RC gains come from
`make core-rc-gain` of commit 4128357 and the RC quad currents from
`signoff sim` runs of commit 7e8e891 (the design notes name each run).
Model figures come from the behavioural model.

### First range (GSEL low)

| Figure | Limit | tt | slow | slow_hot | fast | fast_low_supply |
|---|---|---|---|---|---|---|
| Conversion gain, 3.1 GHz to 100 MHz (dB), C | at least 12 at tt, 10 at every corner | 13.91 | 14.94 | 11.82 | 12.71 | 11.73 |
| Conversion gain (dB), RC, from the operating point | at least 10 | | | 10.39 | | 10.01 |
| Input P1dB (dBm), C | -12 or better | -9.12 | -10.26 | -8.63 | -9.37 | -10.74 |
| Least quad VDS at -12 dBm (mV), C | printed | 269 | 120 | 361 | 533 | 100 |
| Total power (mW), C | at most 10 at tt | 5.24 | 4.19 | 4.46 | 5.96 | 4.44 |
| Start-up, gain within 0.1 dB after a 100 ns supply ramp (ns), C | at most 300 (project row) | 140 | 210 | 150 | 100 | 210 |
| Sign margin at -24 dBm (mV), 2 of 2 decisions, C | at least 5 | 140.8 | 165.4 | 104.5 | 117.9 | 112.9 |
| RF-to-LO skew (degrees), C | -20 to +20 (project row) | 14.0 | 13.7 | 21.6 | 16.7 | 10.8 |
| Quad current a side, I_Q (uA), RC / C | within 5% (aim) | 442 / 428 | 397 / 376 | 423 / 402 | 451 / 435 | 395 / 382 |
| k at -12 dBm, RC | at least 1 (project row) | 1.23 | 1.12 | 1.28 | 1.27 | 1.52 |
| Model gain (dB), model / error against its transistor run (dB), C | at least 10 / at most 1.0 | 13.94 / 0.04 | 14.90 / 0.03 | 11.84 / 0.02 | 12.81 / 0.10 | 11.86 / 0.13 |
| Model IIP3 (dBm), model | -3 or better; 0 (stretch) | +0.10 | -0.98 | -0.19 | -0.14 | -1.68 |
| Transistor two-tone IIP3 (dBm), C / model's error (dB) | -3 or better (project row) / at most 1 (stretch) | +0.23 / 0.14 | | | | -1.32 / 0.35 |
| Pulse-stream bits correct, of 8, C | 8 (project row) | 8 | 8 | 8 | 8 | 8 |

The first range's skew at slow_hot misses its row and is listed in
`signoff/pending`. The sign margin over the 30 mismatch samples and the
self-test's figures are in the datasheet's table.

GSEL drives only the gates of one inverter. With a sky130_fd_sc_hd__buf_1
on VDD and VSS driving it low after a 10 ns supply ramp, then high, then
low, the pin sat within 0.00001% of VDD of the cell's level with at most
5.6 pA in the cell's output at every corner (gsel_drive bench, C).

### Second range (GSEL high)

| Figure | Limit (project rows) | tt | slow | slow_hot | fast | fast_low_supply |
|---|---|---|---|---|---|---|
| Conversion gain (dB), C, range bench | at least 15, 17 at tt | 17.05 | 17.34 | 13.79 | 16.03 | 14.50 |
| Gain step over the first range (dB), C | at least 5 | 3.14 | 2.41 | 1.97 | 3.33 | 2.78 |
| Gain within 0.1 dB after GSEL rises / falls (ns), C | at most 300 | 100 / 20 | 120 / 50 | 90 / 50 | 90 / 20 | 70 / 40 |
| Conversion gain (dB), RC, from the operating point | at least 15 | | | 12.95 | | 12.56 |
| Input P1dB (dBm), C | -18 or better | | -14.70 | | | -14.10 |
| Sign margin at -30 dBm (mV), 2 of 2 decisions, C | at least 5 | 102.0 | 111.9 | 60.5 | 84.2 | 78.6 |
| RF-to-LO skew at -30 dBm (degrees), C | -20 to +20 | 23.3 | 25.8 | 35.9 | 26.8 | 22.2 |
| Quad current a side (uA), RC / C | printed | 232 / 202 | 184 / 146 | 189 / 153 | 238 / 208 | 200 / 176 |
| k at -18 dBm, RC | at least 1 | 1.29 | 1.07 | 1.23 | 1.37 | 1.46 |
| Test mode's DC gain step (dB), C | at least 4 | 5.22 | 4.86 | 4.80 | 5.19 | 4.89 |
| Model gain (dB), model / error against its transistor run (dB), C | at least 15 / at most 1.0 | 17.05 / 0.01 | 17.24 / 0.11 | 13.75 / 0.03 | 16.09 / 0.07 | 14.57 / 0.09 |
| Model P1dB (dBm), model | -18 or better | -13.97 | -15.73 | -13.45 | -13.77 | -14.30 |

The second range gains only 2 to 3 dB over the first, because the pole at
the quad source node falls with the halved quad current; its gain and
step rows and its skew are listed in `signoff/pending` with the attempts
in the design notes. The self-test passes with signature 1001 at clock 18
in both ranges at every corner that was run (tt, slow, slow_hot, fast and
fast_low_supply).

### The drawn core

![Gilbert core layout](doc/img/gilbert_core.png)

`layout/gilbert_core.py` draws the pair, degeneration, quad, bleed sources
with their cascodes, loads and load shunts, and `make gds` writes
`build/gds/gilbert_core.gds`. The core is 40.5 um by 106.3 um. From the
bottom up you find the degeneration resistors in halves ordered ABBA under
the pair's AABBBBAA groups, with the replica's degeneration in two strips
at the ends of their row, the interdigitated pair with dummies, the
cross-quad (ABBA over BAAB, dummies at each end), the bleed cascodes and
the bleed sources with the second range's section in the middle of their
row, in one n-well tapped to VDD, the loads in two rows of strips joined
head to head with a dummy strip at each end, and the load shunts in an
n-well of their own. Every path that carries DC current has cut arrays and
strap widths sized from its current and the kit's limits, which
`tests/test_layout.py` checks. `signoff run signoff/gilbert_core.toml`
checks the core in the kit's KLayout deck and Magic's full rules, matches
it in netgen LVS, and holds it to the specification's gain row with every
other block on its schematic.

### Planted faults

| Fault | Planted in | Caught by |
|---|---|---|
| `tests/faults/replica_pair_decimal.patch` | the bias's replica pair, 10 times too wide | row `gain_typical` |
| `tests/faults/load_shunt_open.patch` | the load shunts' drain straps left out of the layout script | row `p1db` |
| `tests/faults/bleed_section_off.patch` | the second bleed section's gate switch on a misspelt net, so the section never turns on | row `test_gain_step` |
| `tests/faults/lowpass_c2_decimal.patch` | the lowpass's C2, 10 times too large | the model's row `model_gain_typical` |
| `tests/faults/signature_bit_order.patch` | the self-test controller's signature in the wrong bit order | the logic bench, row `logic_bench` |
| `tests/faults/quad_gate_swap.patch` | one quad device's gate strap on the other LO phase in the layout script | LVS of the drawn core |
| `tests/faults/degeneration_decimal.patch` | the core's degeneration, 10 times too long in its schematic (the first stage's fault) | LVS of the drawn core |

### Run times

The whole `.ci/run` must stay within 10,000 CPU s, so that it finishes
within CI's 120 minutes on a 2-core machine, and aims at 30 minutes on
8 cores. The fresh-clone run of commit 9a491ae took 18 minutes on 8 cores
and 5,828 CPU s in all (user and system time of `.ci/run`), of which
5,666 s were the three `signoff run`s, so on 2 cores it would take about
50 minutes. The fresh-clone run of commit 0382c23 printed the same values
in 19 minutes and 6,216 CPU s. CPU time depends on how busy the machine is. The run of
commit e966322, whose benches differ only in the GSEL drive, read 13,360
CPU s and 37 minutes on a busier machine, while the sign deck at tt of commit 0eb9af0, which
has that run's benches, and of commit 9a491ae took 28.6 and 28.9 s side
by side here.

| Bench | Runs | CPU s in all |
|---|---|---|
| sign (five corners and 30 mismatch samples) | 35 | 1,050 |
| model (both ranges) | 10 | 732 |
| gain (with the supply ramp) | 5 | 542 |
| planted faults' reruns | 13 | 497 |
| range | 5 | 480 |
| skew | 11 | 429 |
| p1db | 7 | 402 |
| quad current, RC (`signoff/gilbert_core_rc.toml`) | 50 | 225 |
| pulse | 5 | 212 |
| core gain (`signoff/gilbert_core.toml`) | 5 | 192 |
| two_tone | 2 | 187 |
| gain_lo, flow, noise, gsel_drive and the loop benches | 44 | 180 |
| selftest | 16 | 170 |

The figures are ngspice's analysis times with eight runs at a time, which
read higher than with fewer on a busy machine. The LO drive without
breakpoints and ngspice's default trtol kept in the decks with the
logic's bridges cut the per-run times by two to five times (design notes,
the time step of the whole-circuit benches).

`make signoff` prints, after the sign-off's wall time, the analysis time
of every run of every configuration, fault reruns apart, from
`tools/bench_times.py`, and beside it each `signoff run`'s whole process
CPU from `/usr/bin/time`, which also holds the kit reading, the drawn
checks and signoff itself. The model bench prints its ngspice runs' CPU as
`cpu_s`, and the logic and flow benches their whole process CPU; a run that
gives no time is counted from its log's wall time and marked as an
estimate, and a missing or garbled log fails the target. ngspice's
analysis time is the elapsed time of its analysis, so a loaded machine
reads it high.

## Use

You need the tools that the chip machine provides (ngspice 45, Icarus Verilog
13, Magic, netgen and KLayout for the drawn checks, Yosys, OpenROAD and its
flow scripts in `$FLOW_HOME` for the logic, Python 3 with pip, GNU make and
the `signoff` command), and the Python packages numpy, matplotlib, pytest
and gdstk. Two commands do everything on a fresh machine:

| Command | What it does |
|---|---|
| `make` | Builds the logic, the gm/ID tables and the core's GDS, then runs every bench of the whole circuit, the model and the logic's flow at the typical corner and prints the results table. |
| `make test` | Builds everything from source, runs the unit tests, runs `signoff run` whole on `signoff/picquad.toml`, `signoff/gilbert_core.toml` and `signoff/gilbert_core_rc.toml`, and prints `signoff/pending`. |

`.ci/run` installs the packages that these commands use and calls
`make test`.

`signoff` is the project's sign-off command, and the project needs it. Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`, which
holds every row not met yet and every part of the specification not built
yet, each with its reason.

These targets run outside CI, and their results are recorded in
`doc/design_notes.rst` and `doc/datasheet.rst`:

| Command | What it does |
|---|---|
| `make crossings` | The gain in both ranges, the skew and GSEL driven by a logic cell at every crossing of process, supply, temperature and passives, and the quad standing current there in both ranges with the core extracted with resistance |
| `make core-rc-gain` | The gain from the operating point with the core extracted with resistance, in both ranges at slow_hot and fast_low_supply (about 1,100 CPU s a run) |
| `make blocks` | The comparator's block benches at every corner |
| `make flow` | The self-test logic through the OpenROAD flow into `build/flow` |
| `make datasheet-runs`, `make datasheet-plots`, `make datasheet-table` | The datasheet's phase and supply benches, its curves from named run folders, and its electrical table from a sign-off run |

## Files

| Folder | Contents |
|---|---|
| `netlist/` | One hand-written subcircuit a block, and the top `picquad.spice` |
| `rtl/` | Self-test controller and its d_cosim wrapper |
| `bench/` | ngspice decks, one a figure, the model's command bench, the logic bench script, and the block, crossings and datasheet configurations |
| `measure/` | Post scripts that compute the figures from the waveforms |
| `model/` | The behavioural model of gain, compression, offsets and noise |
| `flow/` | The logic's OpenROAD configuration, constraints, script and report reader |
| `layout/` | The core's gdstk script and the script that draws its PNG |
| `tools/` | gm/ID table sweep, the bench time report, and the datasheet's plot and table scripts |
| `tb/` | Icarus bench of the self-test logic |
| `tests/` | Unit tests, their cases and the planted faults |
| `signoff/` | The three configurations, the model's and the flow's parts of `picquad.toml`, the locked limits and the pending list |
| `doc/` | Datasheet, design review table, design notes, and the PNGs: `img/gmid.png` (`make gmid-plot`), `img/gilbert_core.png` (`make layout-plot`), and the curves `img/p1db.png`, `img/phase.png` and `img/two_tone.png` (`make datasheet-plots`) |
