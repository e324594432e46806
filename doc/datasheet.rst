COSQEF datasheet
================

COSQEF is a Q-enhanced LC band-pass filter at 2.44 GHz on IHP SG13G2. It is placed in the
receive path of a 2.4 GHz transceiver between the LNA and a double-balanced mixer, where it
takes part of the selectivity that an off-chip SAW filter would otherwise provide. After
trim it has a loaded Q near 30 and gives voltage gain from its input gates to the gates
of the mixer's switching quad. It runs from one supply over -20 C to 85 C.

How it works
------------

A 1 nH centre-tapped spiral resonates with a fixed MIM capacitor and a 4-bit binary
MIM bank whose bits are switched by NMOS devices. The spiral alone has a Q of 7.8 at
2.44 GHz. A cross-coupled NMOS pair across the tank supplies a negative conductance that
cancels most of the spiral's loss, and its tail current, set by a 5-bit binary-weighted
current DAC, sets the loaded Q. An NMOS differential pair drives the tank as a
transconductor, and a differential source follower buffers the tank from the mixer's
gate capacitance.

The codes are found once at 1.2 V and 27 C and then held. The spiral's loss rises with
temperature while a pair's gm at fixed current falls, so a slope stage in the DAC makes
the negative-gm tail rise with temperature much faster than the PTAT reference does.
With the spiral's Q at 7.8, the loaded Q then stays within the specification's range
over temperature without a new trim. With the spiral's Q at 6 it does not: at the slow
corner it falls out of that range at 85 C. The input pair and the buffer run from the
PTAT reference current.

======================== ==========================================================
block                    function
======================== ==========================================================
transconductor           NMOS differential pair with a current-source tail, gates
                         biased about 0.1 V below vdd
negative-gm pair         cross-coupled NMOS pair on the tank
Q DAC                    reference diode for iref, slope stage, and the
                         negative-gm tail of a base current plus 5 binary units
capacitor bank           fixed MIM capacitor and 4 binary MIM bits with NMOS switches
buffer                   differential source follower into the mixer quad's gates
spiral                   1 nH centre-tapped tapered TopMetal2 spiral, centre tap at vdd
======================== ==========================================================

The transconductor, the negative-gm pair, the Q DAC and the capacitor bank form the drawn
core (cell ``cosqef_core``). The spiral and the buffer are placed outside it.

Ports
-----

=========== ========= ===============================================================
port        direction description
=========== ========= ===============================================================
vdd, vss    supply    1.2 V nominal, 1.14 V to 1.26 V; the core brings vss out on three
                      pins and vdd on two, and every pin must be tied to its rail
inp, inn    input     transconductor gates, biased 0.1 V below vdd inside, so they must
                      be driven AC-coupled
outp, outn  output    source-follower outputs, about 0.5 V DC, for the mixer quad's gates
iref        input     50 uA at 27 C, proportional to absolute temperature, sunk into the
                      filter
q0 to q4    input     loaded-Q code q[4:0], q0 the LSB, 0 the least negative
                      conductance
f0 to f3    input     centre-frequency code f[3:0], f0 the LSB, 0 the least capacitance
                      (highest frequency)
=========== ========= ===============================================================

The code pins take vss or vdd levels.

Serial trim word
----------------

The codes are loaded through the serial trim register ``cosqef_ctrl``
(``rtl/cosqef_ctrl.sv``). Its outputs drive q0 to q4 and f0 to f3.

=========== ========= ===============================================================
port        direction description
=========== ========= ===============================================================
sck         input     serial clock, up to 50 MHz
sdi         input     serial data, sampled on the rising edge of sck
sle         input     load enable, copies the shift register to the shadow register on
                      its rising edge
rst_n       input     asynchronous reset, active low
q[4:0]      output    Q code to the filter
f[3:0]      output    frequency code to the filter
=========== ========= ===============================================================

The word is 9 bits long, the Q code first and MSB first:

===== ==== ==== ==== ==== ==== ==== ==== ==== ====
clock 1    2    3    4    5    6    7    8    9
===== ==== ==== ==== ==== ==== ==== ==== ==== ====
bit   q4   q3   q2   q1   q0   f3   f2   f1   f0
===== ==== ==== ==== ==== ==== ==== ==== ==== ====

Shift the nine bits in on sdi, then raise sle while sck is low. Both codes change
together on that edge, so the filter never sees half a word. The typical trim (q = 7,
f = 7) is the word 00111 0111. While rst_n is low the register holds q = 0 and f = 8,
the least negative conductance and the middle of the frequency range.

In the tone bench the trimmed word is loaded through ``cosqef_ctrl``, running in ngspice's
d_cosim, with its outputs reaching the code pins through 1 kOhm. The other benches drive
the code pins at vss or vdd through the same 1 kOhm.

Trimming
--------

Trim each part once at 1.2 V and 27 C, in this order:

1. Find the frequency code by binary search over 0 to 15 on the peak of the response,
   starting at f = 8 with q = 0. Keep the nearer to 2440 MHz of the two codes that
   bracket it.
2. Step the Q code up from 0 at that frequency code and measure the loaded Q from the
   -3 dB bandwidth at each code. Stop once the loaded Q passes 30 and keep the code whose
   loaded Q lies nearest 30. A code at which the filter oscillates must never be kept.
3. Repeat the frequency search once at the chosen Q code, because the negative-gm tail
   current moves the pair's capacitance.

Then load the word and leave it while supply and temperature move. The testbenches run
the same search, and tell an oscillating code from a stable one by the sign of the real
part of the response at the peak, which turns when the net tank conductance does.
A frequency code is about 14 MHz to 21 MHz wide, so the nearest code leaves at most
11 MHz of trim error.

The codes found at each process corner are:

=========== ======= ======== ======= ================= ====================== ======
corner      process supply   temp    passives          f code (interpolated)  q code
=========== ======= ======== ======= ================= ====================== ======
tt          tt      1.2 V    27 C    typical           7 (6.83)               7
slow_cold   ss      1.14 V   -20 C   worst case        1 (1.34)               9
slow_hot    ss      1.14 V   85 C    worst case        1 (1.34)               9
fast_cold   ff      1.26 V   -20 C   best case         14 (13.73)             5
fast_hot    ff      1.26 V   85 C    best case         14 (13.73)             5
=========== ======= ======== ======= ================= ====================== ======

Each corner is trimmed at 1.2 V and 27 C of its process and passives, then measured at
its own supply and temperature, so the two corners of a process share their codes. The
codes come from the ac bench in ``signoff run signoff/cosqef.toml`` in ``.ci/run`` on a
clean clone (2026-12-24). The crossings of the supply, temperature and passive ranges trim
between q = 3 (ff with worst-case passives) and q = 13 (ss with best-case passives), as
doc/corners.rst gives.

Test conditions
---------------

The source is 50 Ohm differential, through an ideal balun and 20 pF coupling capacitors
to inp and inn. The load is the mixer's switching quad, four sg13_lv_nmos devices of
W = 20 um and L = 0.13 um (4 fingers each), two on each output, reached over 100 um of
estimated wire. iref is the PTAT current of the Ports table. Every figure comes from
ngspice with the kit's models, on the whole filter with the core from its extraction
(capacitance only, the fingers of each PCell merged) and the buffer from its schematic. The
spiral is its lumped differential pi-model. The tank resistance that the extraction cannot
see stands outside the core: 0.05 Ohm a side for the spiral's feeds and 0.025 Ohm a side
for the core's own wiring, at +3800 ppm/K. The core's wiring reads 22.9 mOhm a side with
every bank bit on, on its resistance-and-capacitance extraction (doc/layout.rst).

Results
-------

Unless a note names another command, every figure below comes from ``signoff run
signoff/cosqef.toml`` in ``.ci/run`` on a clean clone on 2026-12-24. signoff's own table reads
"met on the schematic" for these rows, because the buffer is a schematic cell.

Binding rows
~~~~~~~~~~~~

====================================== ============ ========== ========= ======== ========= ======== ========= ================================
row                                    limit        tt         slow_cold slow_hot fast_cold fast_hot bench     netlist
====================================== ============ ========== ========= ======== ========= ======== ========= ================================
centre frequency (MHz)                 2410 to 2470 2437.2     2455.1    2440.4   2441.7    2427.1   ac        extracted core, buffer schematic
loaded Q                               18 to 45     31.8       26.7      22.1     28.7      25.1     ac        extracted core, buffer schematic
peak gain (dB)                         at least 10  15.03      13.06     12.14    13.90     13.56    ac        extracted core, buffer schematic
noise figure (dB)                      at most 11   6.54       5.87      7.48     5.77      7.29     noise     extracted core, buffer schematic
stability margin (codes)               at least 2   7          13        23       7         7        stability extracted core, buffer schematic
stability margin, mismatch (codes)     at least 2   6                                                stability extracted core, buffer schematic
input 1 dB compression (dBm)           at least -34 -26.4      -24.6     -19.6    -25.8     -23.0    p1db      extracted core, buffer schematic
supply power (mW)                      at most 16   15.95                                            power     extracted core, buffer schematic
loaded Q reach, tank's Q at 6          at least 30  442        178.6     178.6    423       423      reach     extracted core, buffer schematic
gain of a -50 dBm tone (dB)            at least 10  14.98      12.66     12.13    13.89     13.23    tone      extracted core, buffer schematic
model less transistors, Icarus (dB)    -1 to 1      0.03       0.03      0.07     0.02      0.04     model     model, extracted core
model less transistors, Verilator (dB) -1 to 1      0.03       0.03      0.07     0.02      0.04     model     model, extracted core
control logic testbench failures       0            0                                                logic     RTL
setup slack (ns)                       at least 0   5.960                                            flow      routed control logic
hold slack (ns)                        at least 0   0.119                                            flow      routed control logic
routed design's violations             0            0                                                flow      routed control logic
====================================== ============ ========== ========= ======== ========= ======== ========= ================================

Every row with figures is met at every corner.

- The gain is the differential voltage gain from the input gates to the mixer gates. The
  noise figure is from .noise at the trimmed peak, with the 50 Ohm source at 290 K.
- The stability margin is the number of Q codes from the trimmed code to the first code
  whose kicked transient grows, and reads 32 less the trimmed code where none grows.
- The mismatch row is the least margin of ten fixed-seed mismatch samples at tt, each
  trimmed on its own.
- Compression is stated in available source power.
- Power is specified at tt only.
- The reach row is measured at 1.2 V and 27 C, the trim condition, so both corners of a
  process read the same. At ss with best-case passives, the crossing where the DAC's unit
  is smallest, it reads 37.4 (doc/corners.rst).
- The tone row loads the trimmed word through cosqef_ctrl in d_cosim during the transient.
- The tone row is held at tt on its own as well as at every corner, and both read the
  same figure.
- The model is compared with the transistors in Icarus Verilog and in Verilator. The
  logic and flow rows have no corner, and the slack is the worse of the flow's slow and
  fast corners with a 5 % derate. See the
  sections on the model and the control logic.

Own rows
~~~~~~~~

These rows are the project's own. They hold the trim's resolution, keep a frequency code
in hand at both ends of the bank, and show that the bank's switches conduct after
power-up. The last row rings the tank after a 100 ns supply ramp at f = 8 and compares
its frequency with the AC f0 at the same codes. The netlist is the extracted core with
the buffer schematic.

====================================== ========== ==== ========= ======== ========= ======== =======
row                                    limit      tt   slow_cold slow_hot fast_cold fast_hot bench
====================================== ========== ==== ========= ======== ========= ======== =======
f0 step to the code below (MHz)        at most 22 17.0 21.0      20.5     16.0      16.0     ac
f0 step to the code above (MHz)        at most 22 20.0 21.0      21.0     14.0      14.0     ac
trimmed frequency code                 1 to 14    7    1         1        14        14       ac
trimmed frequency code at tt           6 or 7     7                                          ac
Q step at the trimmed code (%)         at most 10 23.9 18.9      18.9     26.5      26.5     reach
f0 after a supply ramp, error (MHz)    at most 5  4.33 3.67      3.03     1.92      4.20     startup
====================================== ========== ==== ========= ======== ========= ======== =======

The Q step is measured at 1.2 V and 27 C. It misses its limit at every process and stands
as out of reach, because a 5-bit DAC cannot cover the corner spread of the tail in steps
of under 10 % of loaded Q. At tt one Q code moves the loaded Q by 23.9 %, so the trim
lands within about 12 % of 30 there.

Stretch rows
~~~~~~~~~~~~

Stretch rows are printed and gate nothing. The netlist is the extracted core with the
buffer schematic.

====================================== =========== ==== ========= ======== ========= ======== =====
row                                    limit       tt   slow_cold slow_hot fast_cold fast_hot bench
====================================== =========== ==== ========= ======== ========= ======== =====
noise figure (dB)                      at most 9   6.54 5.87      7.48     5.77      7.29     noise
loaded Q at q = 0                      at most 15  11.3                                       reach
highest stable loaded Q                at least 60 233                                        reach
====================================== =========== ==== ========= ======== ========= ======== =====

Every stretch row is met at every corner where it is judged.

Plots
-----

``make plots`` draws the three plots below with ``doc/plots.py`` from the folders that
``signoff sim`` leaves in ``build/signoff/``. After ``signoff run signoff/cosqef.toml``,
``make plots PLOT_RUNS=build/signoff/cosqef`` draws them from its folder. The script needs
matplotlib.

.. image:: cosqef_ac_corners.png

The trimmed filter's differential gain from the input gates to the mixer gates at each
corner, at the corner's supply and temperature (extracted core, buffer schematic, ac
bench of ``signoff run signoff/cosqef.toml``, 2026-12-24, drawn with ``make plots
PLOT_RUNS=build/signoff/cosqef``).

.. image:: cosqef_q_codes.png

Loaded Q against the Q code at tt, 1.2 V and 27 C with f = 7, for the nominal tank and
with the tank's Q lowered to 6. A code counts as stable while the sign of the response
at the peak matches that of q = 0. With the nominal tank the first growing code is 13,
and with the tank's Q at 6 it is 24 (extracted core, buffer schematic, reach bench of the
same run).

.. image:: cosqef_compression.png

The gain at each level of the stepped tone, relative to that of the lowest level,
against the available input power, at each corner. The crosses are the interpolated
1 dB compression points (extracted core, buffer schematic, p1db bench of the same run).

Area
----

The drawn core is 194.0 um by 342.1 um (0.0664 mm^2), as ``layout/core.py`` printed it
on 2026-12-24 (the script that ``make layout`` runs). The spiral and the buffer lie
outside it. Its DC paths are drawn for their current at no more than 1.5 mA/um, and its
operating point holds on a resistance-and-capacitance extraction within 1.4 % of each
tail's current (doc/layout.rst).

.. image:: cosqef_core_layout.png

The core's layout (``make plot``, 2026-12-24). The capacitor bank is at the top next to
the spiral's feeds, then the negative-gm pair and the input pair, with the Q DAC and the
slope stage at the bottom. The bank's fixed capacitors meet the spiral's feeds at the top
edge, where the tank ports are. The core is symmetric about its vertical axis, except for
the two fixed capacitors, which are point-symmetric about the bank's centre. The fill
exclusion over the bank, the tank rails and the pairs comes in its own GDS
(``build/gds/cosqef_core_nofill.gds``), to be merged with the core before the chip's fill.

Real-number model
-----------------

``model/cosqef_model.sv`` is a complex-envelope model of the filter around 2.44 GHz for
system simulation. It runs in Icarus Verilog and in Verilator. Its input is the
differential gate voltage's envelope relative to the carrier (``vin_re``, ``vin_im``, V
peak), its outputs the differential output's envelope, and it takes q[4:0] and f[3:0].
The tank envelope V obeys

    (2C - j dG/dw) dV/dt = Gm Vin - (Gp - Gneg(|V|)) V + j 2C (w0 - wc) V

at a fixed step of 2 ps, with w0 = 1/sqrt(LC) and the buffer's gain at the output. C and
Gp are taken at every f code, Gneg and its capacitance at every q code, and Gneg falls
with the tank amplitude as the negative-gm pair compresses. The spiral's loss falls with
frequency, and dG/dw places the peak about 5 MHz above w0, as on the transistors. The
model reads one corner's parameters from a text file named by the plusarg
``+cosqef_params=``.

The model bench (``python3 model/bench.py``, run by signoff at each corner) trims the
whole filter, simulates the extracted core and the parts outside it (spiral, buffer
schematic and wiring) as blocks at the same corner, writes the parameter file, and runs
the model at the trimmed codes in both simulators. The table compares it with the whole
filter's AC on the transistors (the model bench of ``signoff run signoff/cosqef.toml`` in
``.ci/run`` on a clean clone, 2026-12-24).

================================ ============ ===== ========= ======== ========= ========
row                              limit        tt    slow_cold slow_hot fast_cold fast_hot
================================ ============ ===== ========= ======== ========= ========
gain error, Icarus (dB)          -1 to 1      0.03  0.03      0.07     0.02      0.04
gain error, Verilator (dB)       -1 to 1      0.03  0.03      0.07     0.02      0.04
f0 error (MHz)                   -5 to 5      0.04  0.15      -0.04    0.14      -0.01
least f0 step (MHz)              at least 10  14.3  14.0      14.0     14.5      14.6
largest f0 step (MHz)            at most 30   22.8  22.1      22.2     23.4      23.6
least Gneg step (uS)             at least 25  138   128       44       181       80
================================ ============ ===== ========= ======== ========= ========

The errors are the model's figure less the transistors'. The f0 steps are those between
neighbouring f codes over the whole bank, and the Gneg step that from one q code to the
next over the whole DAC, both at the trimmed codes of the other word. The gain rows are
the specification's, the others the project's own. The f0 and step rows read the bank's
and the DAC's extracted admittance per code, so they see an error in a bit's weight that
peak gain alone would not. The model's input P1dB at typical is -26.8 dBm against
-26.4 dBm from the p1db bench (``make records``, 2026-12-24).

Two-tone and adjacent-channel records
-------------------------------------

``make records`` runs the model bench at every corner and the p1db bench at typical, and
then the model's two-tone and blocker testbenches (``model/cosqef_two_tone.sv``,
``model/cosqef_blocker.sv``) in Verilator. It writes doc/records.rst with the command,
the date and any failure. The run of 2026-12-24 gave, at typical:

============================================================ ==========
record (model, tt)                                           value
============================================================ ==========
IIP3, tones 5 and 10 MHz above f0, -45 dBm each              -18.2 dBm
IIP3, tones 5 and 10 MHz below f0, -45 dBm each              -18.2 dBm
rejection 20 MHz from f0                                     1.05 dB
rejection 50 MHz from f0                                     4.3 dB
rejection 100 MHz from f0                                    9.0 dB
rejection 200 MHz from f0                                    14.5 dB
wanted-signal loss beside a -30 dBm blocker 100 MHz away     0.16 dB
============================================================ ==========

The least IIP3 over the corners is -18.2 dBm, at tt. The transistors' AC gives a rejection
within 0.35 dB of the model's at every offset and corner, reading 14.8 dB below and
14.2 dB above f0 at 200 MHz at typical. doc/records.rst holds every corner.

Control logic
-------------

``rtl/cosqef_ctrl.sv`` is synthesisable SystemVerilog. Its self-checking testbench
(``tb/cosqef_ctrl_tb.sv``) loads words written as literal bit strings (for example
9'b01011_1000 for q = 11, f = 8) through the model, checks every code and that the
model's response moves with them, and checks that the codes change only on sle. The reset
test (``tb/cosqef_ctrl_reset_tb.sv``) starts rst_n high, pulses it low, and fails on any
unknown output; it runs in Icarus and in Verilator. The testbench drives the model from
a hand-written parameter file (tests/cases/cosqef_params_stand_in.txt), not an
extraction. The logic bench of ``signoff run signoff/cosqef.toml`` in ``.ci/run`` (2026-12-24)
reported 0 failures.

The function rows (tone bench) load the trimmed word through cosqef_ctrl running in
ngspice's d_cosim during the transient. After a load the filter needs about 100 ns to
settle within 0.01 dB, because the Q DAC's tail node settles more slowly than the tank's
envelope.

``flow/run.py`` takes cosqef_ctrl through the kit's stock OpenROAD flow at a 50 MHz sck
with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries and a 5 % derate on
cell and net delays (the flow bench of ``signoff run signoff/cosqef.toml`` in ``.ci/run``,
2026-12-24):

============================ ============ ======== ======== ======
figure                       limit        slow     fast     result
============================ ============ ======== ======== ======
setup slack (ns)             at least 0   5.960    5.987    5.960
hold slack (ns)              at least 0   0.284    0.119    0.119
violations                   0                              0
============================ ============ ======== ======== ======

The violations are those of detailed routing, the kit's KLayout DRC and the antenna
check together.

The block's die is 95 um by 95 um. The kit's KLayout DRC also runs 15 density and
coverage rules that judge a whole filled chip; a 95 um block without fill fails them, so
the flow script leaves them out of the violation count and prints how many it left out.
