Corners, crossings and mismatch
===============================

The filter is trimmed at 1.2 V and 27 C at each process corner, and the codes are then
held while supply, temperature and the passives move. This note gives the trimmed figures
at the five corners of the specification, at the ten crossings of its ranges that the
corners leave out, and under mismatch. Every figure here comes from the whole filter with
the extracted core (``build/gds/cosqef_core.gds``, capacitance only, the fingers of each
PCell merged by ``make core-extracted``) and the tank resistance stand-in of 0.075 Ohm a
side in spice/cosqef.spice (the spiral's feeds and the core's wiring, at +3800 ppm/K); the
buffer is simulated from its schematic. The runs were made on 2026-12-24 on the core with
its Q DAC resized for reach at ss with best-case passives (4 base units and 31 more, the
unit 0.46 mA at tt), and are those of ``signoff run signoff/cosqef.toml`` and ``signoff
run signoff/cosqef_crossings.toml`` in ``.ci/run`` on a clean clone.

Targets
-------

Besides the specification's limits, the design was centred to these targets at every
corner and crossing: loaded Q 22 to 40, gain at least 12 dB, f0 within 20 MHz of
2.44 GHz, a stability margin of at least 4 codes, and a trimmed frequency code from 1 to
14 (6 or 7 at typical).

Corners
-------

The ac bench of ``signoff run signoff/cosqef.toml`` (extracted core). The f code column
gives the trimmed code with the interpolated code (f_code_exact) in brackets.

============ =========== ====== ========== ======== ========= ===================
corner       f code      q code f0 (MHz)   loaded Q gain (dB) f step down, up (MHz)
============ =========== ====== ========== ======== ========= ===================
tt           7 (6.83)    7      2437.2     31.8     15.03     17, 20
slow_cold    1 (1.34)    9      2455.1     26.7     13.06     21, 21
slow_hot     1 (1.34)    9      2440.4     22.1     12.14     20.5, 21
fast_cold    14 (13.73)  5      2441.7     28.7     13.90     16, 14
fast_hot     14 (13.73)  5      2427.1     25.1     13.56     16, 14
============ =========== ====== ========== ======== ========= ===================

The reach bench of the same run, at the trim condition (extracted core), gives:

========== ====== ============== ============= ================
process    q code Q step         q_max_tank6   loaded Q, q = 0
========== ====== ============== ============= ================
ss         9      18.9 %         178.6         11.2
tt         7      23.9 %         441.8         11.3
ff         5      26.5 %         423.1         11.9
========== ====== ============== ============= ================

The Q step misses its own limit of 10 % at every process. The reason and the attempts are
in the design-failure notes, and the row is listed in signoff/pending. Loaded Q at q = 0
lies under the stretch row's 15 at typical, because the base is 4 units.

Tail needed for loaded Q 30
---------------------------

The negative-gm tail that gives loaded Q 30 is found with the Q DAC taken out of the loop,
so that the tank's need can be set against the DAC's range. ``make tail-need`` runs the
bench tail_need of benches/tail_need.toml in each case at the trim condition (1.2 V,
27 C). The bench trims the whole filter on the extracted core
(``build/cosqef_core_merged.spice``, the netlist that signoff simulates), then writes a
copy of that netlist in its run folder with the DAC's six tail switches fed from vdd and
an ideal current source on the pair's tail net. At the trimmed frequency code it bisects
on that current with the trim's own peak and band measurement, once for each tank Q, and
interpolates between the last two points. The first three cases pair each process with
the passives of its corners, and the last two pair them the other way round, as the
crossings do. The q code is the trim's, for reference.

=================== ====== ====== =========== ============= ===========
case                f code q code tank Q 6    tank Q 7.8    tank Q 9
=================== ====== ====== =========== ============= ===========
tt                  7      7      7.92 mA     4.82 mA       3.74 mA
ss, wcs passives    1      9      8.23 mA     4.67 mA       3.54 mA
ff, bcs passives    14     5      7.78 mA     4.86 mA       3.81 mA
ss, bcs passives    14     13     8.71 mA     4.94 mA       3.75 mA
ff, wcs passives    1      3      7.43 mA     4.62 mA       3.61 mA
=================== ====== ====== =========== ============= ===========

The largest need over the smallest is 8.71 mA over 3.54 mA, a ratio of 2.46. Almost all
of it comes from the spiral's Q, because at one tank Q the five cases lie within 8 %
of each other at tank Q 7.8 and 9, and within 18 % at tank Q 6. A DAC that must reach loaded Q 30 over
the whole range therefore spans about 2.5 : 1 in current before mismatch and
temperature are added, which is close to the 2.7 : 1 that a binary 5-bit DAC can cover
with a 10 % Q step. The ideal source holds its current at any tail voltage, so the table
says nothing of the DAC's headroom. These figures come from the extracted core with the schematic's
buffer, from the run of ``make tail-need`` on 2026-12-24.

Base and unit of the Q DAC
--------------------------

The DAC's unit current at the trim condition does not follow the tank's need. It follows
the slope stage's Vgs(MP0)/RF, so it spans 2.2 : 1 over the process and resistor corners
(temperature_slope.rst), while the need at one tank Q moves by under 8 %. The table sets
the unit, the DAC diode's current (schematic, 27 C and 1.2 V, scratch decks on the tails
bench's fixture), beside the need at the spiral's own Q of 7.8:

=================== ========== ========== ============ ==============
case                unit       need       units needed trimmed q code
=================== ========== ========== ============ ==============
tt                  464.0 uA   4.82 mA    10.4         7
ss, wcs passives    413.0 uA   4.67 mA    11.3         9
ff, bcs passives    515.2 uA   4.86 mA    9.4          5
ss, bcs passives    308.5 uA   4.94 mA    16.0         13
ff, wcs passives    668.8 uA   4.62 mA    6.9          3
=================== ========== ========== ============ ==============

The units needed less the 4 base units give the trimmed code to within two codes, because
a unit in the array carries less than the DAC diode once the tail node falls. Over the
tank's Q from 6 to 9 and the five cases, the DAC must therefore span the need's 2.46 : 1
times the unit's 2.17 : 1 between ss with best-case passives and ff with worst-case
passives, about 5.3 : 1 in units. Mismatch adds 1.90 % sigma on the tail at fixed codes
(tails bench), about 0.6 codes at three sigma at tt.

The base and the unit follow from the two ends of that span. At ff with worst-case
passives the floor with the tank at Q 9 must stay under loaded Q 30 (q_floor_tank9) and
the trim must keep two codes in hand (q_code_range). At ss with best-case passives the top
code must reach loaded Q 30 with the tank at Q 6 (q_reach at the passive crossings). The
35 : 4 of 4 base units and 31 more covers the span, and a unit of 0.46 mA at tt gives the
reach there with 7 of loaded Q to spare, while the floor reads 19.5. A base of 6 units at
the same unit would bring the floor near 30, and an odd base gives the array three odd
nets, so the base is 4. With the five cases 7 to 16 units apart, each code is 1/7 to 1/16
of the trimmed tail, and the Q step at the trim lies between 18.9 % and 26.5 % at the
corners and reaches about 40 % at ff with worst-case passives (q_step, out of reach).

Tank resistance
---------------

The core's own tank wiring reads 22.9 mOhm a side at f = 15 and q = 7 on its
resistance-and-capacitance extraction (``signoff run signoff/cosqef_core_rc.toml``, row
tank_wiring), and rwindp and rwindn hold the row's limit of 25 mOhm a side for it beside
the spiral's 0.05 Ohm feeds, with TopMetal2's temperature coefficient. With that stand-in
the reach bench reads q_max_tank6 = 178.6 at the slow process (above) and 37.4 at ss with
best-case passives (crossings below). The run with twice the core's part was not repeated
on the resized DAC.

Crossings
---------

``signoff run signoff/cosqef_crossings.toml`` (extracted core, SIGNOFF PASS), which CI
makes. The margin is the number of Q codes from the trimmed code to the first code whose
kicked transient grows; where no code up to 31 grows, the bench counts to 32.

========================== =========== ====== ========== ======== ========= ======
crossing                   f code      q code f0 (MHz)   loaded Q gain (dB) margin
========================== =========== ====== ========== ======== ========= ======
slow_high_hot              1 (1.34)    9      2438.4     28.5     14.52     17
fast_low_cold              14 (13.73)  5      2442.5     24.4     12.31     9
fast_low_hot               14 (13.73)  5      2428.2     21.8     12.21     9
typical_high               7 (6.83)    7      2436.6     35.6     16.09     6
slow_high                  1 (1.34)    9      2446.7     39.4     17.09     7
fast_high                  14 (13.73)  5      2435.3     30.0     14.83     6
slow_cold_best_passives    14 (13.74)  13     2443.5     23.1     11.77     19
slow_hot_best_passives     14 (13.74)  13     2428.7     21.7     11.99     19
fast_cold_worst_passives   1 (1.40)    3      2454.5     31.9     14.85     5
fast_hot_worst_passives    1 (1.40)    3      2439.7     26.3     14.00     5
========================== =========== ====== ========== ======== ========= ======

At the four passive crossings the reach bench also runs at the trim condition. With the
tank's Q at 6 the highest stable loaded Q is 37.4 at ss with best-case passives, where the
DAC's unit is smallest, and 221 at ff with worst-case passives (row q_reach). With the
tank's Q at 9, q = 0 gives loaded Q 19.5 at ff with worst-case passives (row
q_floor_tank9).

Every crossing meets the specification's rows. Against the design targets above,
slow_hot_best_passives reads loaded Q 21.7 and 11.99 dB and fast_low_hot loaded Q 21.8,
under the targets of 22 and 12 dB, slow_cold_best_passives reads 11.77 dB, and the two
crossings with ff and worst-case passives hold 5 codes of margin; the farthest f0 is
fast_cold_worst_passives, 14.5 MHz above 2.44 GHz. Before the slope stage was reworked, ss
with best-case passives at 1.14 V and -20 C trimmed at q = 21 and read loaded Q 15.5 and
8.6 dB on the schematic. The crossings with ff and worst-case passives trim at q = 3, the
lowest code of any corner or crossing, and slow_high reads the highest loaded Q (39.4).
The frequency code follows the MIM corner more than the MOS corner: ss with best-case
passives trims at f = 14 and ff with worst-case passives at f = 1. Every corner and
crossing trims between the interpolated codes 1.34 and 13.74.

Mismatch
--------

The stability row is judged under ten fixed-seed mismatch samples at typical, and every
sample is trimmed on its own. The stability bench prints f0, loaded Q and gain of each
trimmed sample beside its margin (the stability bench of ``signoff run
signoff/cosqef.toml``, extracted core, samples 1 to 10 of signoff's fixed seeds):

============== ============== ============ =================
figure         least          greatest     standard deviation
============== ============== ============ =================
q code         6              7            0.48 codes
f0             2436.8 MHz     2438.1 MHz   0.47 MHz
loaded Q       27.2           32.8         2.12
gain           13.70 dB       15.34 dB     0.61 dB
margin         6 codes        7 codes
============== ============== ============ =================

Every sample trims at f = 7, as the nominal one does. Mismatch moves f0 by under 1.5 MHz,
far less than a code's step, and the Q trim absorbs the spread of the negative-gm pair and
its DAC to within the Q step, so loaded Q stays within 4.6 of the nominal 31.8. Three
samples trim at q = 6, where the coarse step leaves them near loaded Q 27.
