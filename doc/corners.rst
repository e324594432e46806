Corners, crossings and mismatch
===============================

The filter is trimmed at 1.2 V and 27 C at each process corner, and the codes are then
held while supply, temperature and the passives move. This note gives the trimmed figures
at the five corners of the specification, at the ten crossings of its ranges that the
corners leave out, and under mismatch. Unless a table says otherwise, every figure comes
from the whole filter with the extracted core (``build/gds/cosqef_core.gds``, capacitance
only) and the tank-path resistance estimate of 0.08 Ohm a side in spice/cosqef.spice.

Targets
-------

Besides the specification's limits, the design was centred to these targets at every
corner and crossing: loaded Q 22 to 40, gain at least 12 dB, f0 within 20 MHz of
2.44 GHz, a stability margin of at least 4 codes, and a trimmed frequency code from 1 to
14 (6 or 7 at typical).

Corners
-------

``signoff sim signoff/cosqef.toml ac --samples 0 -j 5`` (extracted core). The f code
column gives the trimmed code with the interpolated code (f_code_exact) in brackets.

============ =========== ====== ========== ======== ========= ===================
corner       f code      q code f0 (MHz)   loaded Q gain (dB) f step down, up (MHz)
============ =========== ====== ========== ======== ========= ===================
tt           7 (7.11)    5      2442.1     29.5     14.40     19, 19.5
slow_cold    2 (1.92)    8      2445.2     26.0     13.02     21.5, 20.5
slow_hot     2 (1.92)    8      2431.2     22.9     12.16     21, 20.5
fast_cold    14 (13.6)   3      2439.5     31.7     14.89     16, 16
fast_hot     14 (13.6)   3      2425.2     30.2     14.95     16, 16
============ =========== ====== ========== ======== ========= ===================

The reach bench at the trim condition (``signoff sim signoff/cosqef.toml reach --corner
slow_cold,tt,fast_cold --samples 0``, extracted core) gives:

========== ====== ============== ============= ================
process    q code Q step         q_max_tank6   loaded Q, q = 0
========== ====== ============== ============= ================
ss         8      9.4 %          40.5          16.4
tt         5      12.4 %         236.9         18.2
ff         3      16.2 %         787.7         21.5
========== ====== ============== ============= ================

The Q step misses its own limit of 10 % at typical and at the fast process. The reason
and the attempts are in the design-failure notes, and the row is listed in
signoff/pending. Loaded Q at q = 0 now lies above the stretch row's 15 at typical, because
the base current was raised for reach and for the Q step.

Tank-path resistance
--------------------

The drawn core's tank paths add an estimated 0.03 Ohm a side to the 0.05 Ohm of the
spiral's feeds (the squares and vias printed by ``make layout``, priced at the process
specification's sheet and via values). With the estimate, the reach bench reads
q_max_tank6 = 40.5 at slow_cold (above). With twice the core's part, 0.11 Ohm a side, the
same bench reads q_max_tank6 = 35.0 at slow_cold, trimmed at q = 9 (``signoff sim
signoff/cosqef.toml reach --corner slow_cold --samples 0`` on a copy with rwindp and
rwindn at 0.11 Ohm, extracted core), so reach still holds with margin.

Crossings
---------

``signoff sim signoff/cosqef_crossings.toml ac --samples 0 -j 3`` (extracted core). CI
runs the same rows in ``signoff run signoff/cosqef_crossings.toml``.

========================== =========== ====== ========== ======== =========
crossing                   f code      q code f0 (MHz)   loaded Q gain (dB)
========================== =========== ====== ========== ======== =========
slow_high_hot              2 (1.92)    8      2430.2     26.2     13.58
fast_low_cold              14 (13.6)   3      2440.2     27.1     13.30
fast_low_hot               14 (13.6)   3      2426.1     26.2     13.50
typical_high               7 (7.11)    5      2441.7     32.1     15.23
slow_high                  2 (1.92)    8      2438.0     32.5     15.46
fast_high                  14 (13.6)   3      2433.3     33.9     15.85
slow_cold_best_passives    14 (13.65)  15     2441.1     25.7     12.96
slow_hot_best_passives     14 (13.65)  15     2427.5     23.1     12.30
fast_cold_worst_passives   2 (1.90)    0      2443.9     35.0     15.73
fast_hot_worst_passives    2 (1.90)    0      2428.9     34.1     15.98
========================== =========== ====== ========== ======== =========

Every crossing meets the targets above. Before the slope stage was reworked, ss with
best-case passives at 1.14 V and -20 C trimmed at q = 21 and read loaded Q 15.5 and
8.6 dB on the schematic. The crossings with ff and worst-case passives trim at q = 0,
the lowest code, and read the highest loaded Q (35).

The stability bench was run once at every crossing, outside CI, with a configuration
that adds the stability bench and row to the crossings' corners. Five crossings were run
on the schematic core (``--schematic``), where the bank, centred for the extracted core,
trims at f = 5 to 10 and the margins still hold. Five were run on the extracted core. Of
those, three were stopped by signoff's 30-minute run limit while the machine was shared
with a CI run, and a second run with a 75-minute limit was cut short at the same point.
Their bisection had bracketed the first growing code. They stand in
signoff/pending until they are run to the end.

========================== ========= ====== ============================= ============
crossing                   netlist   q code first growing code            margin
========================== ========= ====== ============================= ============
slow_high_hot              schematic 9      none up to 31 (32)            23
typical_high               schematic 6      16                            10
slow_high                  schematic 9      22                            13
fast_cold_worst_passives   schematic 0      8                             8
fast_hot_worst_passives    schematic 0      7                             7
slow_cold_best_passives    extracted 15     none up to 31 (32)            17
slow_hot_best_passives     extracted 15     none up to 31 (32)            17
fast_low_cold              extracted 3      14 to 17 (13 decays, 17 grows) at least 11
fast_low_hot               extracted 3      14 or 15 (13 decays, 15 grows) at least 11
fast_high                  extracted 3      11 to 13 (10 decays, 13 grows) at least 8
========================== ========= ====== ============================= ============

Mismatch
--------

The stability row is judged under ten fixed-seed mismatch samples at typical, and every
sample is trimmed on its own. The stability bench prints f0, loaded Q and gain of each
trimmed sample beside its margin, so ``signoff run signoff/cosqef.toml`` lists their
spread in its spec/values.csv.
