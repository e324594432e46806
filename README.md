# COSQEF

COSQEF is a 2.44 GHz Q-enhanced LC band-pass filter IP on IHP SG13G2, placed in the receive
path of a 2.4 GHz transceiver between the LNA and a double-balanced mixer. A 1 nH tapered
TopMetal2 spiral resonates with a 4-bit MIM capacitor bank, a cross-coupled NMOS pair cancels
most of the tank's loss, and an NMOS differential pair drives the tank. A source-follower
buffer drives the gates of the mixer's switching quad. After a trim search at 1.2 V and 27 C,
a 5-bit code sets the loaded Q near 30 and a 4-bit code sets the centre frequency.

```
                          vdd (centre tap)
                               |
                       +---------------+
              +--------|   inductor    |--------+
              |        +---------------+        |
            tankp                             tankn
              |                                 |
 inp, inn --> [ transconductor ] ---------------+
              |                                 |
              +------ [ negative-gm pair ] -----+----> [ buffer ] ---> outp, outn
              |              | tail             |                      (mixer quad gates)
              +------ [ capacitor bank ] -------+
                             |       ^ f[3:0]
 iref ------> [ Q DAC ] -----+
               ^ q[4:0]

 core: transconductor, negative-gm pair, Q DAC, capacitor bank
```

## Results

The figures below are from the whole filter with the extracted core (ngspice, kit models,
capacitance-only extraction of build/gds/cosqef_core.gds with the fingers of each PCell
merged, estimated loads and the tank wiring's stand-in outside it; the buffer from its
schematic), after the trim search, at typical and at the worst of the five corners. None
comes from the model except the model rows. They come from `signoff run
signoff/cosqef.toml` and `signoff run signoff/cosqef_crossings.toml` in `.ci/run` on a
clean clone, on 2026-12-24, on the core with its Q DAC resized for reach at ss with
best-case passives (4 base units and units of 0.46 mA). signoff's table says "met on the
schematic" for these rows, because the buffer is a schematic cell.

| row | limit | tt | worst corner |
|---|---|---|---|
| centre frequency f0 | 2410 to 2470 MHz | 2437.2 MHz (f = 7) | 2455.1 MHz (slow_cold) |
| loaded Q | 18 to 45 | 31.8 (q = 7) | 22.1 (slow_hot) |
| peak gain, input gates to mixer gates | at least 10 dB | 15.0 dB | 12.1 dB (slow_hot) |
| noise figure at f0, 50 Ohm source at 290 K | at most 11 dB (stretch 9 dB) | 6.5 dB | 7.5 dB (slow_hot) |
| stability margin to the first growing Q code (own row: at least 4) | at least 2 codes | 7 codes | 7 codes (tt and fast) |
| stability margin under ten mismatch samples | at least 2 codes | 6 codes (least sample) | |
| highest stable loaded Q with the tank's Q at 6, at the trim condition | at least 30 | 442 | 178.6 (slow); 37.4 at ss with best-case passives (crossings) |
| Q step at the trimmed code (own row, listed as out of reach) | at most 10 % | 23.9 % | 26.5 % (fast) |
| f0 step to the neighbouring f codes (own row) | at most 22 MHz | 20 MHz | 21 MHz (slow) |
| trimmed frequency code (own rows) | 1 to 14, 6 or 7 at tt | 7 | 1 (slow) and 14 (fast) |
| loaded Q at q = 0 (stretch, tt only) | at most 15 | 11.3 | |
| input 1 dB compression, available source power | at least -34 dBm | -26.4 dBm | -26.4 dBm (tt) |
| supply power | at most 16 mW | 15.95 mW | (typical only) |
| trimmed Q code (own row, corners, crossings and ten mismatch samples) | 2 to 28 | 7 (6 to 7 over the samples) | 3 (ff, worst-case passives) to 13 (ss, best-case passives) |
| loaded Q at q = 0 with the tank's Q at 9 (own row, fast and ff with worst-case passives) | at most 30 | | 19.5 (ff, worst-case passives) |
| negative-gm and input tails' sigma/mean over 30 mismatch samples (own rows) | at most 2 % and 1.5 % | 1.90 % and 0.58 % | 1.95 % and 0.57 % (slow_cold, printed) |
| f0 after a supply ramp at f = 8, against AC (own row) | at most 5 MHz | 4.33 MHz | 4.33 MHz (tt) |
| model's peak gain less the transistors', Icarus and Verilator | -1 to 1 dB | 0.03 dB | 0.07 dB (slow_hot) |

The own rows hold the trim's rounding to half a step, keep a frequency code in hand at
both ends of the bank, and show that the capacitor bank's switches conduct after
power-up (bank_startup). The model rows come from the real-number model with its
parameters from block simulations of the extracted core and the buffer schematic at the
same corner; the step rows read the bank's and the DAC's extracted admittance at every
code. The control logic's testbench reported 0 failures, and its OpenROAD flow gave
5.960 ns of setup slack, 0.119 ns of hold slack and no violation in the same run. Power
meets its limit with 55 uW to spare, because the larger DAC unit raised the slope loop's
current and the trimmed tail.

The drawn core's operating point holds on its resistance-and-capacitance extraction at
tt: the input tail is 0.27 % over the schematic's, the negative-gm tail 1.35 % over it,
and no piece of vss rises more than 3.3 mV above the pin (`signoff run
signoff/cosqef_core_rc.toml`, 2026-12-24). Every DC path of the core is drawn for its
current at no more than 1.5 mA/um, as `make layout` prints (doc/layout.rst). In the same
run the tank's wiring inside the core adds 22.9 mOhm a side at 2.44 GHz with every bank
bit on (239 uS across 4.71 pF, q = 7), against the own row's 25 mOhm, and the top level's
stand-in for it (inside rwindp and rwindn) holds the full 25 mOhm with the metal's
temperature coefficient. Magic's extraction differs slightly from run to run, by about
0.3 mOhm over four extractions.

The datasheet is doc/datasheet.rst, and the model's two-tone and adjacent-channel records
are in doc/records.rst. The crossings of the specification's ranges and the mismatch
spread are in doc/corners.rst, and the drawn core and its simulated netlist in
doc/layout.rst. The Q step row, out of reach, is listed in `signoff/pending`. The Q DAC's
base and unit and the tail the tank needs over the corners are in doc/corners.rst.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.2 V nominal, 1.14 V to 1.26 V; the core brings vss out on three pins and vdd on two, and every pin must be tied to its rail |
| inp, inn | input | transconductor gates, biased 0.1 V below vdd inside; drive them AC-coupled |
| outp, outn | output | source-follower outputs, about 0.5 V DC, for the mixer quad's gates |
| iref | input | 50 uA at 27 C, proportional to absolute temperature, sunk into the filter |
| q0 to q4 | input | loaded-Q code q[4:0], q0 the LSB; 0 is the least negative conductance |
| f0 to f3 | input | centre-frequency code f[3:0], f0 the LSB; 0 is the least capacitance |

## Building and testing

You need ngspice 45, xschem, KLayout with its Python module (`$PYTHON_EXE`), Icarus
Verilog 13, Verilator 5, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`,
Python 3 with NumPy and pytest (and matplotlib for `make plots`), the IHP SG13G2 kit under
`$PDK_ROOT`, and the sign-off command `signoff`, which is the project's sign-off tool.

| configuration | what it judges |
|---|---|
| `signoff/cosqef_core.toml` | the drawn core alone: DRC, LVS, extraction, the own row tank_balance and the planted layout fault |
| `signoff/cosqef_core_rc.toml` | the drawn core at tt on its resistance-and-capacitance extraction, where each tail's current must stay within 2% of the schematic's, no piece of vss may rise 5 mV above the pin, and the tank's wiring may add at most 25 mOhm a side at 2.44 GHz with every bank bit on (own rows) |
| `signoff/cosqef.toml` | every row of the specification on the whole filter, with the extracted core, at the five corners and under ten mismatch samples; the model against the transistors; the control logic's testbench and flow; four planted faults |
| `signoff/cosqef_crossings.toml` | f0, loaded Q, gain, the frequency and Q codes and the stability margin at ten crossings of the specification's ranges, and the reach with the tank's Q at 6 and the floor with it at 9 at the four passive crossings, with the extracted core |
| `benches/tail_need.toml` | nothing: it characterises the negative-gm tail that gives loaded Q 30 in five process and passive cases at the trim condition, for `make tail-need` only |

| command | what it does |
|---|---|
| `make` | netlists the leaf schematics, checks the generated files, extracts the drawn core, runs the nine benches side by side at tt in one `signoff sim` call, prints all their rows in one table and ends with its wall time |
| `make unit` | the unit tests |
| `make layout` | draws the core's layout into build/gds/cosqef_core.gds, with its fill exclusion in build/gds/cosqef_core_nofill.gds, and prints its area, the Q DAC's centroids, its tank paths and every DC strap and via array with its current density; fails on a strap over 1.5 mA/um or a via array over 0.3 mA a cut |
| `make core-extracted` | extracts the drawn core with `signoff extract` and merges the fingers of each PCell into build/cosqef_core_merged.spice |
| `make antenna` | the kit's antenna deck on the drawn core; fails on any violation |
| `make density` | the kit's density deck on the drawn core, each layer against its limits |
| `make wide-space` | the kit's rules for the space beside wide metal (M1.e, M1.f, Mn.e, Mn.f and TM2.bR) on the drawn core, with the values of the kit's rule table; fails on any space too narrow |
| `make logic` | the control logic's testbench and reset test in Icarus and Verilator |
| `make flow` | the control logic through the OpenROAD flow, with its slack and violations |
| `make tail-need` | finds the negative-gm tail for loaded Q 30 at tank Q 6, 7.8 and 9 with an ideal source in place of the Q DAC, in every case of `benches/tail_need.toml`, and prints the table of doc/corners.rst (about a minute on three cores) |
| `make records` | the model bench at every corner, then the two-tone and adjacent-channel records into doc/records.rst |
| `make plots` | the datasheet's plots from signoff's folders (`PLOT_RUNS=build/signoff/cosqef` after `signoff run`) |
| `make test` | everything from source, the unit tests, the antenna and wide-metal space checks and `signoff run` on every configuration in `signoff/` |
| `.ci/run` | installs what the build uses, calls `make test` and then `make`, and prints its wall and CPU time |

The table of `make` marks each missed row as a stretch row, as listed in `signoff/pending`
or as not listed, and a missed row does not stop it. `make` fails with a message that names
the bench when a simulation failed or when a bench left no table, values or run logs, and
signoff's output for the run is printed in full (it is kept in build/typical.log). The benches
share one `signoff sim` call on every core of the machine, which `make JOBS=N` changes, and
the last line that `make` prints is its wall time.
Before the first step, `make` also stops when `PDK_ROOT` is not set or a tool that the goal
needs is missing.

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands in `signoff/pending`, which CI prints.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf schematics and symbols, edited in xschem |
| spice/ | hand-written core and top level, generated inductor model |
| benches/ | ngspice testbenches and the trim script |
| model/ | inductor equations, the real-number model with its testbenches, its parameter extraction and its bench, and the records |
| rtl/, tb/ | the serial trim register, its d_cosim wrapper, and its testbench and reset test |
| flow/ | the trim register's OpenROAD flow configuration and script |
| layout/ | the core's layout script (`core.py`, which places the Q DAC and slope stage drawn in `dac.py`, the transconductor and negative-gm pair drawn in `pairs.py` and the capacitor bank drawn in `bank.py`, with the transistor rows in `rows.py` and the drawing calls, DC currents and list of placed PCells in `devices.py`), its plot script, the extraction's finger merge (`merge_fingers.py`) with the file that names the core for `signoff extract` (`extract.toml`), the runner of the kit's antenna and density decks (`kit_deck.py`) and the check of the space beside wide metal (`wide_space.py`) |
| signoff/ | sign-off configurations, copies of the limits, pending list |
| tests/ | unit tests and their inputs |
| doc/ | datasheet, records, design review, design notes and failures, plots and their script |
