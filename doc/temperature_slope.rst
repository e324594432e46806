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
run near weak inversion. MPA and MPB share their gate, as do MPC and MPD. MPA and MPD
have their sources on node y, and MPB and MPC on node s. Each pair sits in its own n-well
tied to its sources, so no loop device sees body effect, and

   I(MPD) = 3 I(MA) I(MC) / I(MPB)

where 3 is the width ratio of MPB to MPA. MA and MC sink PTAT copies of iref (about 17 uA
at 27 C) out of the two diodes MPA and MPC. Node y sits one Vgs of the wide diode MP0 below
vdd, and RF (rppd, 9.4 kOhm) feeds node s from vdd. The current of RF is therefore about
Vgs(MP0)/RF, plus a PTAT part from the width ratio of MPB to MPA, and it falls with
temperature. MPB takes that current less I(MC). The output is a product of two PTAT
currents over a current that falls with temperature, which gives the convex ratio that
the tank needs.

RF's absolute value only scales the tail, which the 27 C trim absorbs. Its temperature
coefficient is small (170 ppm/K), so the rppd corner leaves the temperature ratio within
1 % (table below). The width ratio of MPB to MPA sets how steep the tail is, and raising
it from 3 to 4 lowered the 85 C ratio at tt from 1.65 to 1.60. The loop output feeds the
DAC diode MD directly, so no mirror lies between the loop and the DAC.

MA and MC have cascodes (MCA, MCC) whose gates sit on the iref pin, 50 mV above nbias
through RS. MP0 is wide so that node x keeps about 0.3 V at ss, -20 C and 1.14 V, which
the cascoded sinks need.

Operating point at tt, 27 C and 1.2 V: I(MA) = I(MC) = 16.8 uA, I(RF) = 40.9 uA,
I(MPB) = 24.1 uA, I(MPD) = 32.7 uA, Vgs(MP0) = 0.35 V. The stage and the nbias
reference draw about 0.16 mA.

Tail DAC
--------

The tail is 13 base units and a 5-bit binary array of the same unit (W = 32 um,
L = 0.5 um, ng = 8), 44 units at the top code. Each unit is a separate instance, so that
the layout is one array. Every unit has 12 um of switch (L = 0.13 um), the base units too
through an always-on switch, so that every unit sees the same drain voltage. MD is 1/8
of a unit, so one unit carries about 250 uA at typical and 27 C.

The figures below were simulated with the sizing that came first, 16 base units and MD
at 1/6.7 of a unit, before the core was drawn. The ratios belong to the loop and do not
depend on the unit count. The DAC was resized once the drawn core's tank-path resistance
was known (see the design-failure notes), and the trimmed figures of the drawn core are
in corners.rst.

Simulated tail ratios
---------------------

The netlisted block (build/xschem/cosqef_q_dac.spice) was run alone at q = 5 with the
tail node held 0.75 V below vdd, as in the filter, and iref PTAT from an ideal source.
The ratios are to the tail at 27 C and 1.2 V of the same corner; the bracket holds the
spread over 1.14 V, 1.2 V and 1.26 V at that temperature:

======= ========= ========== ===================== =====================
process rppd      tail 27 C  -20 C / 27 C          85 C / 27 C
======= ========= ========== ===================== =====================
ss      worst     3.81 mA    0.599 (0.558..0.638)  1.689 (1.601..1.766)
ss      typical   3.41 mA    0.596 (0.553..0.636)  1.697 (1.609..1.775)
ss      best      3.03 mA    0.591 (0.548..0.632)  1.707 (1.619..1.787)
tt      worst     4.90 mA    0.617 (0.580..0.653)  1.652 (1.579..1.718)
tt      typical   4.40 mA    0.615 (0.577..0.652)  1.655 (1.582..1.722)
tt      best      3.92 mA    0.611 (0.572..0.649)  1.661 (1.587..1.731)
ff      worst     6.36 mA    0.634 (0.600..0.667)  1.619 (1.554..1.678)
ff      typical   5.72 mA    0.633 (0.598..0.667)  1.619 (1.554..1.679)
ff      best      5.11 mA    0.631 (0.595..0.666)  1.621 (1.556..1.682)
======= ========= ========== ===================== =====================

At 1.2 V every ratio lies within 9 % of the need in the first table (ss -1 % to -8 %,
tt -6 % and -2 %, ff -5 % to -2 %), and the rppd corner moves a ratio by 1 % at most.
The former slope stage, a difference of two currents, gave 0.44 to 0.61 and 1.45 to
1.73 over the same corners.

The tail moves -5 % and +5 % at the supply ends at 27 C. About 2 % of that comes from
the loop, the rest from the DAC units, whose drains follow vdd through the pair's Vgs
and sit at 0.26 V to 0.37 V at the slow corners, where a unit moves about 5 % per 0.1 V.
With the supply included, the -20 C ratio at ss and 1.14 V is about 14 % under the need,
and the slow corners read the lowest loaded Q.

The stage's absolute tail moves over the corners by 0.87 (ss) to 1.15 (ff) at matched
passives and by 0.69 to 1.44 at the crossings of MOS and resistor corners, because
Vgs(MP0) and the sinks follow the MOS corner and RF scales the output. The trim absorbs
this, but it spreads the trimmed codes (table below).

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

The trim must keep ss at or below q = 9 for the reach at the slow corners, while ff
needs at least 23 units on for a 10 % step. With the stage's spread of 0.87 to 1.15
between ss and ff, both cannot hold, and ff trims at q = 2 with a 13 % step. The
crossings of ff with worst-case passives trim at q = 0 and read loaded Q 39 to 40. A
smaller spread needs the rppd scaling cancelled by a second resistor in the loop's
numerator, or a DAC diode whose drain follows the tail node, which also removes most of
the supply step.
