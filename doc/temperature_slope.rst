Temperature slope of the negative-gm tail
=========================================

The Q and frequency codes are trimmed at 27 C and 1.2 V and then held while temperature
and supply move. The negative conductance of the cross-coupled pair must therefore follow
the tank's loss on its own, and the tail current that cosqef_q_dac gives the pair carries
the whole correction. This note derives the tail's temperature ratio that the tank needs,
describes the slope stage that makes it, and gives the simulated ratios and the filter's
figures at the corners.

Unless a run is named as a signoff command, the figures below come from scratch ngspice
decks that use the netlisted schematics, the kit's corner libraries and signoff's
start-up file. These decks are not kept in the project. Every figure is from the
schematic.

What the tank needs
-------------------

One device of the pair (sg13_lv_nmos, W = 40 um, L = 0.13 um, ng = 8, gate and drain at
1.2 V, bulk at vss) was run at a fixed 2.2 mA, its share of the trimmed tail:

======= ========== ========== ==========
process gm -20 C   gm 27 C    gm 85 C
======= ========== ========== ==========
tt      16.40 mS   15.64 mS   14.49 mS
ss      16.25 mS   15.41 mS   14.20 mS
ff      16.63 mS   15.89 mS   14.74 mS
======= ========== ========== ==========

gm at fixed current rises 5 % at -20 C and falls 7.5 % at 85 C at every process corner.

The tank's own loss Gp was taken from the whole filter with the pair's tail at 1 uA and
each corner's trimmed frequency code, as f0/Q of the AC response. Relative to 27 C it is
0.852 at -20 C and 1.182 at 85 C at tt, ss and ff alike, because the spiral's metal sets
it. At loaded Q 30 the pair supplies 77 % of Gp, so Gneg must move by 0.81 at -20 C and
1.24 at 85 C. With gm growing as the tail current to the power 0.55 to 0.6 at these
currents, the tail must move by roughly 0.65 and 1.6.

Because that exponent drifts with current and corner, the need was then measured
directly. cosqef_q_dac was replaced by an ideal tail current source, the codes were held
at the corner's trimmed frequency code, and the tail that gives loaded Q 30 was found at
each temperature:

==================== ========== ========== ========== ============= =============
process, passives    f code     tail 27 C  -20 C/27 C 85 C/27 C     1.14 V, 1.26 V
==================== ========== ========== ========== ============= =============
tt, typical          7          4.43 mA    0.656      1.690         0.994, 1.006
ss, worst case       2          4.43 mA    0.634      1.830         0.994, 1.007
ff, best case        14         4.48 mA    0.664      1.651         0.995, 1.005
ss, best case        15         4.63 mA    0.645      1.716         0.993, 1.007
ff, worst case       2          4.40 mA    0.660      1.688         0.995, 1.005
==================== ========== ========== ========== ============= =============

The last column is the tail at 27 C and the supply ends, relative to 1.2 V. The tank
needs almost no supply dependence, so every percent that the tail moves with vdd is
error. The need is convex in temperature. A PTAT current gives 0.84 and 1.19, and
PTAT to the power 2.5 to 3 fits.

Slope stage
-----------

The stage is a translinear loop of four PMOS devices (MPA, MPB, MPC, MPD, L = 1 um) that
run in moderate inversion, so the product law below holds only roughly. MPA and MPB share their gate, as do MPC and MPD. MPA and MPD
have their sources on node y, and MPB and MPC on node s. Each pair sits in its own n-well
tied to its sources, so no loop device sees body effect, and

   I(MPD) = 8.7 I(MA) I(MC) / I(MPB)

where 8.7 is the width ratio of MPB to MPA (1.5) times that of MPD to MPC (5.8). MA and MC
sink PTAT copies of iref (50 uA at 27 C) out of the two diodes MPA and MPC. Node y sits one
Vgs of the diode MP0 below vdd, and RF (rppd, 4.8 kOhm) feeds node s from vdd. The current of RF is therefore about
Vgs(MP0)/RF, plus a PTAT part from the width ratio of MPB to MPA, and it falls with
temperature. MPB takes that current less I(MC). The output is a product of two PTAT
currents over a current that falls with temperature, which gives the convex ratio that
the tank needs.

RF's absolute value only scales the tail, which the 27 C trim absorbs. Its temperature
coefficient is small (170 ppm/K), so the rppd corner leaves the temperature ratio within
1 % (table below). The width ratio of MPB to MPA sets how steep the tail is. A lower ratio
raises the 85 C ratio and lowers the -20 C ratio together, so it cannot fix the curvature
alone. The loop output feeds the
DAC diode MD directly, so no mirror lies between the loop and the DAC.

MA and MC have cascodes (MCA, MCC) whose gates sit on the iref pin, 50 mV above nbias
through RS. The cascodes are short (32 um by 0.5 um) so that their Vgs stays well under
that 50 mV step plus nbias, and the sinks keep about 0.13 V of drain at typical.

The reference chain is sized for matching. The nbias diode M1 and the sinks MA and MC are
the same device (16 um by 2 um, ng = 2) at the same 50 uA, because equal devices at equal
current match best. I(MC) is about half of I(RF), so the loop counts MC's offset about
twice. RF is 1 um wide and 18.5 um long. The gate-bias sink M4 stays on nbias at 2 um.

The input tail M3 (1280 um by 0.5 um) takes a local diode M5 at its own length, fed
from nbias through M6 (twice M1, 100 uA) and the PMOS mirror M7 and M8 (1:2), so that M5
carries 200 uA and has 29 um2 of gate. The buffer's sinks keep L = 0.3 um on their own
local diode fed 1:1 from nbias, because at 2 um they would load outp and outn.

The DAC diode MD is one whole unit, and the loop output I(MPD) sets the unit current, so
MPD's width sets the scale (1160 um for 0.27 mA). MP0 is 600 um wide and carries I(MPA)
and I(MPD).

======================== ========================================= ============
group                    devices                                   gate area
======================== ========================================= ============
PMOS loop, L = 1 um      MP0 600, MPA 200, MPB 300, MPC 200,       2460 um2
                         MPD 1160 um
input tail               M3                                        640 um2
rest of the reference    M1, MA, MC, MCA, MCC, M4, the input's      410 um2
                         M5 to M8, the buffer's M5 to M8
======================== ========================================= ============

Of the last group, 140 um2 is PMOS (the two local mirrors) and 270 um2 NMOS.

Tail DAC
--------

The tail is 8 base units and a 5-bit binary array of the same unit (W = 32 um,
L = 0.5 um, ng = 8), 39 units at the top code. Each unit is a separate instance, so that
the layout is one array. Every unit has 12 um of switch (L = 0.13 um), the base units too
through an always-on switch, so that every unit sees the same drain voltage. MD is one
unit, so one unit carries the loop's output, about 0.27 mA at typical and 27 C.

The figures below were simulated with the sizing that came first, 16 base units and MD
at 1/6.7 of a unit, before the core was drawn. The ratios belong to the loop and do not
depend on the unit count. The DAC was resized once the drawn core's tank-path resistance
was known (see the design-failure notes), and the trimmed figures of the drawn core are
in corners.rst.

Simulated tail ratios
---------------------

The core's schematic (build/cosqef_core.spice) was run alone at f = 7 and q = 6 with the
tank at vdd, iref PTAT from an ideal source and 1.2 V, in scratch operating-point decks
that use the fixture of the tails bench. The ratios are of the negative-gm tail to its
value at 27 C of the same corner, with typical passives at tt, worst-case at ss and
best-case at ff. The first-cut column is the stage sized at L = 2 um with sinks of a third
of M1 and the 3000 um MP0, and this stage is the one drawn in the schematic now:

======= ======================= ======================= =====================
process first cut               this stage              need
======= ======================= ======================= =====================
tt      0.637, 1.581            0.634, 1.540            0.656, 1.690
ss      0.625, 1.606            0.615, 1.528            0.634, 1.830
ff      0.650, 1.558            0.655, 1.507            0.664, 1.651
======= ======================= ======================= =====================

Each pair is -20 C / 27 C and 85 C / 27 C. This stage lies -3.4 % and -8.9 % from the need
at tt, -3.0 % and -16.5 % at ss and -1.3 % and -8.7 % at ff, so the ss ratio at 85 C is
outside 10 % by more than before (design failures).

Unit current at the trim condition
----------------------------------

The DAC's unit current is the negative-gm tail at q = 6 divided by its units, from the
same decks at 27 C and 1.2 V. The former and first-cut columns had 13 base units (19 at
q = 6), and this stage has 8 (14 at q = 6):

======= ========== ========== ========== ========== ========== ========== ========== ========== ==========
process former,    former,    former,    first cut, first cut, first cut, this,      this,      this,
        typ        wcs        bcs        typ        wcs        bcs        typ        wcs        bcs
======= ========== ========== ========== ========== ========== ========== ========== ========== ==========
tt      257.1 uA   284.3 uA   230.5 uA   153.6 uA   169.7 uA   137.6 uA   273.8 uA   305.6 uA   242.2 uA
ss      199.6 uA   221.3 uA   178.3 uA   123.7 uA   137.3 uA   110.3 uA   214.1 uA   240.5 uA   187.7 uA
ff      334.2 uA   369.0 uA   300.4 uA   191.6 uA   211.1 uA   172.4 uA   344.3 uA   381.3 uA   307.4 uA
======= ========== ========== ========== ========== ========== ========== ========== ========== ========== ==========

The spread is 2.07 : 1 for the former stage, 1.91 : 1 for the first cut and 2.03 : 1 for
this stage, from ss with best-case passives (187.7 uA) to ff with worst-case (381.3 uA). The scale still
follows Vgs(MP0)/RF, so the rppd corner moves it about 10 % either way and the MOS corner
20 % to 25 %.

Mismatch
--------

The tails bench reads both tails on the core at f = 7, q = 6, 1.2 V and 27 C (``signoff
sim signoff/cosqef.toml tails --corner CORNER --samples 30 --schematic``). The core's
layout is not yet redrawn for this stage, so the runs use the schematic:

============================= ========== ========== ============ ============ ========== ==========
row                           former, tt former, ss first cut, tt first cut, ss this, tt   this, ss
============================= ========== ========== ============ ============ ========== ==========
negative-gm tail sigma/mean   9.80 %     10.15 %    2.19 %       2.25 %       1.68 %     1.70 %
input tail sigma/mean         3.59 %     3.51 %     0.58 %       0.58 %       1.43 %     1.46 %
============================= ========== ========== ============ ============ ========== ==========

The ss columns come from the slow_cold corner at the trim condition. Both tails meet their
rows (2 % and 1.5 %). The input tail's local diode costs it most of its margin, because
M5 and the M7 and M8 mirror add their offsets to that of M6 against M1.

Whole filter
------------

The ac bench after trim (``signoff sim signoff/cosqef.toml ac --corner CORNER --samples
0`` and ``signoff sim signoff/cosqef_crossings.toml ac --corner CORNER --samples 0``,
schematic):

========================== ====== ====== ========== ======== =========
corner                     f code q code f0 (MHz)   loaded Q gain (dB)
========================== ====== ====== ========== ======== =========
tt                         7      5      2442.9     29.9     14.5
slow_cold                  2      9      2439.1     26.0     13.0
slow_hot                   2      9      2425.2     23.7     12.4
fast_cold                  14     2      2445.3     30.7     14.6
fast_hot                   14     2      2431.5     29.4     14.7
slow_high_hot              2      9      2424.2     27.1     13.8
fast_low_cold              14     2      2446.0     26.4     13.1
fast_low_hot               14     2      2432.3     25.7     13.4
typical_high               7      5      2442.5     32.5     15.3
slow_high                  2      9      2432.0     33.0     15.6
fast_high                  14     2      2439.4     32.6     15.5
slow_cold_best_passives    14     16     2447.4     25.2     12.8
slow_hot_best_passives     14     16     2433.9     23.6     12.5
fast_cold_worst_passives   2      0      2436.4     39.4     16.7
fast_hot_worst_passives    2      0      2421.5     39.8     17.3
========================== ====== ====== ========== ======== =========

Loaded Q at the trim condition one code either side of the trimmed code, from the reach
bench (``signoff sim signoff/cosqef.toml reach --corner CORNER --samples 0``,
schematic):

========== ====== ========= ========= ========= ================
process    q code Q at q-1  Q at q    Q at q+1  step up, down
========== ====== ========= ========= ========= ================
tt         5      27.2      29.9      32.9      10.3 %, 9.7 %
ss         9      28.2      30.3      32.6      7.7 %, 7.4 %
ff         2      26.9      30.1      34.1      13.1 %, 11.9 %
========== ====== ========= ========= ========= ================

The same bench gives q_max_tank6 = 31.4 at slow_cold and slow_hot, 83.1 at tt and 785
at fast_cold.

Known limits
------------

The whole-filter tables above were run with the former stage and the 1/8-unit DAC diode.
With this stage and the 8-unit base, the power bench trims tt at f = 9 and q = 10 on the
schematic and reads 15.93 mW against the specification's 16 mW (``signoff sim
signoff/cosqef.toml power --corner tt --samples 0 --schematic``). The first cut read
15.31 mW, and the larger loop currents and the input tail's local bias take most of the
margin. The ac bench stops on the schematic, because it probes xgm_common, a net of the
flattened extraction.

The trim must keep ss at or below q = 9 for the reach at the slow corners, while ff
needs at least 23 units on for a 10 % step. With the stage's spread of 0.87 to 1.15
between ss and ff, both cannot hold, and ff trims at q = 2 with a 13 % step. The
crossings of ff with worst-case passives trim at q = 0 and read loaded Q 39 to 40. A
smaller spread needs the rppd scaling cancelled by a second resistor in the loop's
numerator, or a DAC diode whose drain follows the tail node, which also removes most of
the supply step.
