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

The figures below are from the schematic (ngspice, kit models, estimated wire loads)
at the tt corner, 1.2 V and 27 C, after the trim search. They were made by `make` on
2026-12-22, which runs `signoff sim signoff/cosqef.toml BENCH --corner tt --samples 0`
for every bench. The other corners and the mismatch samples are judged by `signoff run`
in CI, and no figure here comes from an extracted layout or from the model.

| row | limit | tt |
|---|---|---|
| centre frequency f0 | 2410 to 2470 MHz | 2442.7 MHz (f = 7) |
| loaded Q | 18 to 45 | 31.2 (q = 8) |
| peak gain, input gates to mixer gates | at least 10 dB | 14.9 dB |
| gain of a -50 dBm tone at 2.44 GHz, transient | at least 10 dB | 14.8 dB |
| noise figure at f0, 50 Ohm source at 290 K | at most 11 dB (stretch 9 dB) | 6.4 dB |
| input 1 dB compression, available source power | at least -34 dBm | -27.0 dBm |
| stability margin to the first growing Q code | at least 2 codes | 11 codes |
| highest stable loaded Q with the tank's Q at 6 | at least 30 | 140 |
| loaded Q at q = 0 (stretch) | at most 15 | 14.6 |
| highest stable loaded Q (stretch) | at least 60 | 517 |
| supply power | at most 16 mW | 14.7 mW |
| f0 step to the neighbouring f codes (own row) | at most 22 MHz | 18.5 and 20 MHz |
| f0 after a supply ramp at f = 8, against AC (own row) | at most 5 MHz | 0.9 MHz |

The own rows hold the trim's rounding to half a step and show that the capacitor bank's
switches conduct after power-up. Parts not built yet (the real-number model, the control
logic, the drawn core and the rows on the extracted core) are listed in
`signoff/pending`.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.2 V nominal, 1.14 V to 1.26 V |
| inp, inn | input | transconductor gates, biased 0.1 V below vdd inside; drive them AC-coupled |
| outp, outn | output | source-follower outputs, about 0.5 V DC, for the mixer quad's gates |
| iref | input | 50 uA at 27 C, proportional to absolute temperature, sunk into the filter |
| q0 to q4 | input | loaded-Q code q[4:0], q0 the LSB; 0 is the least negative conductance |
| f0 to f3 | input | centre-frequency code f[3:0], f0 the LSB; 0 is the least capacitance |

## Building and testing

You need ngspice 45, xschem, KLayout with its Python module (`$PYTHON_EXE`), Python 3 with
NumPy and pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and the sign-off command `signoff`,
which is the project's sign-off tool.

| configuration | what it judges |
|---|---|
| `signoff/cosqef_core.toml` | the drawn core alone: DRC, LVS, extraction, the own row tank_balance and the planted layout fault |
| `signoff/cosqef.toml` | every row of the specification on the whole filter, with the extracted core, at the five corners and under ten mismatch samples |
| `signoff/cosqef_crossings.toml` | f0, loaded Q, gain and the frequency code at ten crossings of the specification's ranges, with the extracted core |

| command | what it does |
|---|---|
| `make` | netlists the leaf schematics, checks the generated files, trims the filter at typical and prints its figures |
| `make unit` | the unit tests |
| `make layout` | draws the core's layout into build/gds/cosqef_core.gds and prints its area and tank paths |
| `make test` | everything from source, the unit tests and `signoff run` on every configuration in `signoff/` |
| `.ci/run` | installs what the build uses and calls `make test` |

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands in `signoff/pending`, which CI prints.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf schematics and symbols, edited in xschem |
| spice/ | hand-written core and top level, generated inductor model |
| benches/ | ngspice testbenches and the trim script |
| model/ | inductor equations |
| layout/ | the core's layout script (`core.py`, with the capacitor bank in `bank.py`) and its plot script |
| signoff/ | sign-off configurations, copies of the limits, pending list |
| tests/ | unit tests and their inputs |
| doc/ | design review, design notes and failures |
