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

The typical results table is filled from the sign-off run of the benches at the tt corner
(schematic, ngspice). It has not been produced yet: the capacitor bank and the benches are
still being built, and every row stands in `signoff/pending` or fails until they are.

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

You need ngspice 45, xschem, Python 3 with NumPy and pytest, the IHP SG13G2 kit under
`$PDK_ROOT`, and the sign-off command `signoff`, which is the project's sign-off tool.

| command | what it does |
|---|---|
| `make` | netlists the leaf schematics, checks the generated files, trims the filter at typical and prints its figures |
| `make unit` | the unit tests |
| `make test` | everything from source, the unit tests and `signoff run` on every configuration in `signoff/` |
| `.ci/run` | installs what the build uses and calls `make test` |

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands in `signoff/pending`, which CI prints.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf schematics and symbols; `draw.py` draws the transistor blocks |
| spice/ | hand-written core and top level, generated inductor model |
| benches/ | ngspice testbenches and the trim script |
| model/ | inductor equations |
| signoff/ | sign-off configuration, copy of the limits, pending list |
| tests/ | unit tests and their inputs |
| doc/ | design review, design notes and failures |
