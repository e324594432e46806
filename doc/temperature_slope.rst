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

The stage is a translinear loop of four PMOS devices (MPA, MPB, MPC, MPD, L = 0.5 um)
that run near weak inversion. MPA and MPB share their gate, as do MPC and MPD. MPA and MPD
have their sources on node y, and MPB and MPC on node s. Each device sits in an n-well
tied to its sources, so no loop device sees body effect, and

   I(MPD) = 15 I(MA) I(MC) / I(MPB)

where 15 is the width ratio of MPB to MPA (1.5) times that of MPD to MPC (10). The law
holds only roughly, because the loop runs in moderate inversion at the DAC unit's
0.46 mA. MA and MC sink PTAT copies of iref (50 uA at 27 C) out of the two diodes MPA and
MPC. Node y sits one Vgs of the diode MP0 below vdd, and RF (rppd, 4.8 kOhm) feeds node s
from vdd. The current of RF is therefore about Vgs(MP0)/RF, plus a PTAT part from the
width ratio of MPB to MPA, and it falls with temperature. MPB takes that current less
I(MC). The output is a product of two PTAT currents over a current that falls with
temperature, which gives the convex ratio that the tank needs.

The loop's L of 0.5 um doubles every W/L against 1 um in the same area, and keeps the
devices near enough to weak inversion for the slow corner's 85 C ratio. The width ratio
of MPB to MPA sets how steep the tail is. A lower ratio raises the 85 C ratio and lowers
the -20 C ratio together, so it cannot fix the curvature alone. The loop output feeds the
DAC diode MD directly, so no mirror lies between the loop and the DAC.

MA and MC have cascodes (MCA, MCC) whose gates sit on the iref pin, 50 mV above nbias
through RS. The cascodes are short (32 um by 0.5 um) so that their Vgs stays well under
that 50 mV step plus nbias, and the sinks keep about 0.13 V of drain at typical.

Reference sizing
----------------

The reference chain is sized for matching. The nbias diode M1 and the sinks MA and MC are
the same device (16 um by 2 um, one finger) at the same 50 uA, because equal devices at
equal current match best. Every nbias mirror has their 2 um length and 16 um finger: the
input tail M3 (1680 um, 105 fingers, 5.4 mA) and the gate-bias sink M4. The kit's models
change with the finger's width, so a mirror of 8 um and 32 um fingers at 2 um reads 125
times its diode, not 88 times. The buffer's sinks keep L = 0.3 um on a local diode fed
1:1 from nbias, because at 2 um they would load outp and outn.

The DAC diode MD is one whole unit in the array's centroid, and the loop output I(MPD)
sets the unit current, so MPD's width sets the scale (2000 um for 0.46 mA). MP0 is 880 um
wide and carries I(MPA) and I(MPD) at the current density that 600 um had at 0.29 mA.

================== ================================================ ============
group              devices                                          gate area
================== ================================================ ============
PMOS loop          MP0 880, MPA 200, MPB 300, MPC 200, MPD 2000 um   1790 um2
                   at L = 0.5 um
input tail         M3, 1680 um at L = 2 um                          3360 um2
rest of the        M1, MA, MC, MCA, MCC, M4, the buffer's local      200 um2
reference          diode and mirror
================== ================================================ ============

Tail DAC
--------

The tail is 4 base units and a 5-bit binary array of the same unit (W = 48 um,
L = 0.5 um, ng = 8), 35 units at the top code. Each unit is a separate instance, so that
the layout is one array. Every unit has 12 um of switch (L = 0.13 um), the base units too
through an always-on switch, so that every unit sees the same drain voltage. MD is one
unit, so one unit carries the loop's output, about 0.46 mA at typical and 27 C. The base
and unit are placed from the tail the tank needs (corners.rst).

Simulated tail ratios
---------------------

The core's schematic (build/cosqef_core.spice) was run alone at f = 7 and q = 7 with the
tank at vdd, iref PTAT from an ideal source and 1.2 V, in scratch operating-point decks
that use the fixture of the tails bench. The ratios are of the negative-gm tail to its
value at 27 C and 1.2 V of the same corner:

======= ========== ============== ============== ============== ==============
process rppd       unit, 27 C     -20 C / 27 C   85 C / 27 C    1.14 V, 1.26 V
======= ========== ============== ============== ============== ==============
tt      typical    464.0 uA       0.602          1.611          0.945, 1.053
tt      worst      528.9 uA       0.610          1.582          0.945, 1.052
tt      best       401.5 uA       0.593          1.638          0.944, 1.053
ss      typical    359.7 uA       0.568          1.681          0.929, 1.063
ss      worst      413.0 uA       0.578          1.641          0.924, 1.063
ss      best       308.5 uA       0.557          1.717          0.931, 1.064
ff      typical    590.6 uA       0.634          1.547          0.953, 1.044
ff      worst      668.8 uA       0.640          1.522          0.954, 1.044
ff      best       515.2 uA       0.627          1.569          0.953, 1.045
======= ========== ============== ============== ============== ==============

Against the need in the table above, with the passives of each process's corners, the
ratios lie -8.2 % and -4.7 % from it at tt, -8.8 % and -10.3 % at ss with worst-case
passives and -5.6 % and -5.0 % at ff with best-case passives. The unit current, the DAC
diode's, spans 2.2 : 1 over the nine corners, from ss with best-case passives to ff with
worst-case. The scale follows Vgs(MP0)/RF, so the rppd corner moves it about 14 % either
way and the MOS corner by -22 % to +27 %. The loops tried in order to take the scale off
the corners were all too flat for the need (design failures), so the DAC's range covers
that spread instead (corners.rst).

The tail moves -5.5 % and +5.3 % at the supply ends at tt, against the need's 0.6 %.
About half comes from the reference, whose RF hangs from vdd, and half from the DAC
units, whose drains follow vdd through the pair's Vgs. After the trim, the supply moves
loaded Q as much as temperature does (review finding Q3, open).

Mismatch
--------

The tails bench reads both tails on the core at f = 7 and q = 7 (the trim at tt), 1.2 V and
27 C, over 30 mismatch samples (``signoff sim signoff/cosqef.toml tails --corner CORNER
--samples 30``). The ss column comes from the slow_cold corner at the trim condition:

============================= ================== ================== ==================
row                           before, tt         extracted, tt      extracted, ss
============================= ================== ================== ==================
negative-gm tail sigma/mean   9.80 %             1.90 %             1.95 %
input tail sigma/mean         3.59 %             0.58 %             0.57 %
============================= ================== ================== ==================

The first column is the reference before it was sized for matching (schematic); the
others are from ``signoff run signoff/cosqef.toml`` in ``.ci/run`` on a clean clone
(2026-12-24). Both tails meet their rows of 2 % and 1.5 %, the negative-gm tail narrowly.
With 30 samples each figure is uncertain by about 13 %, and an extraction whose devices
the finger merge splits otherwise draws other numbers: the reference before the Q DAC was
resized read 1.92 % at q = 9, and the resized DAC read 1.56 % at q = 9 in a ``signoff
sim`` run of the tails bench on the work tree. The nbias diode and its
copies MA and MC lead, because the loop counts their offsets through I(RF) - I(MC), and
MD against the units comes next.

Whole filter
------------

The trimmed codes and the filter's figures at every corner and crossing are in
corners.rst and the datasheet.
