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

@@RESULTS@@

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
