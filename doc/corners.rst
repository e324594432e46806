Corners, crossings and mismatch
===============================

The filter is trimmed at 1.2 V and 27 C at each process corner, and the codes are then
held while supply, temperature and the passives move. This note gives the trimmed figures
at the five corners of the specification, at the ten crossings of its ranges that the
corners leave out, and under mismatch. Every figure here comes from the whole filter with
the extracted core (``build/gds/cosqef_core.gds``, capacitance only, parallel fingers
merged by ``make core-extracted``) and the tank-path resistance estimate of 0.08 Ohm a side
in spice/cosqef.spice; the buffer is simulated from its schematic. The runs were made on
2026-12-23 with the fixed capacitors at 32.75 um and the unit at 10.35 um.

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
tt           7 (7.27)    5      2445.5     30.0     14.53     18.5, 20.5
slow_cold    2 (2.02)    8      2447.2     26.1     13.06     21.5, 20.5
slow_hot     2 (2.02)    8      2433.2     23.0     12.22     21.5, 20.5
fast_cold    14 (13.82)  3      2442.9     32.2     15.04     16, 16
fast_hot     14 (13.82)  3      2428.6     30.8     15.14     16, 16
============ =========== ====== ========== ======== ========= ===================

The reach bench at the trim condition (``signoff sim signoff/cosqef.toml reach --samples 0
-j 5``, extracted core) gives:

========== ====== ============== ============= ================
process    q code Q step         q_max_tank6   loaded Q, q = 0
========== ====== ============== ============= ================
ss         8      9.5 %          41.0          16.4
tt         5      12.6 %         278.1         18.4
ff         3      16.6 %         1910.2        21.8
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
q_max_tank6 = 41.0 at slow_cold (above). With twice the core's part, 0.11 Ohm a side, the
same bench reads q_max_tank6 = 35.3 at slow_cold, trimmed at q = 9 (``signoff sim
signoff/cosqef.toml reach --corner slow_cold --samples 0`` on a copy with rwindp and
rwindn at 0.11 Ohm, extracted core), so reach still holds with margin.

Crossings
---------

``signoff sim signoff/cosqef_crossings.toml ac -j 8`` and ``signoff sim
signoff/cosqef_crossings.toml stability -j 8`` (extracted core). CI runs the same rows in
``signoff run signoff/cosqef_crossings.toml``. The margin is the number of Q codes from the
trimmed code to the first code whose kicked transient grows; where no code up to 31 grows,
the bench counts to 32.

========================== =========== ====== ========== ======== ========= ======
crossing                   f code      q code f0 (MHz)   loaded Q gain (dB) margin
========================== =========== ====== ========== ======== ========= ======
slow_high_hot              2 (2.02)    8      2432.2     26.3     13.64     24
fast_low_cold              14 (13.82)  3      2443.6     27.4     13.43     12
fast_low_hot               14 (13.82)  3      2429.5     26.6     13.67     11
typical_high               7 (7.27)    5      2445.1     32.6     15.37     10
slow_high                  2 (2.02)    8      2440.0     32.7     15.52     14
fast_high                  14 (13.82)  3      2436.7     34.6     16.02     8
slow_cold_best_passives    14 (13.89)  14     2444.8     24.8     12.65     18
slow_hot_best_passives     14 (13.89)  14     2431.3     22.4     12.04     18
fast_cold_worst_passives   2 (2.00)    0      2446.1     35.2     15.79     7
fast_hot_worst_passives    2 (2.00)    0      2431.1     34.4     16.06     6
========================== =========== ====== ========== ======== ========= ======

Every crossing meets the targets above; the thinnest are slow_hot_best_passives in loaded
Q and gain (22.4, 12.04 dB) and fast_hot_worst_passives in margin (6 codes). Before the
slope stage was reworked, ss with best-case passives at 1.14 V and -20 C trimmed at q = 21
and read loaded Q 15.5 and 8.6 dB on the schematic. The crossings with ff and worst-case
passives trim at q = 0, the lowest code, and read the highest loaded Q (35). The frequency
code follows the MIM corner more than the MOS corner: ss with best-case passives trims at
f = 14 and ff with worst-case passives at f = 2.

Mismatch
--------

The stability row is judged under ten fixed-seed mismatch samples at typical, and every
sample is trimmed on its own. The stability bench prints f0, loaded Q and gain of each
trimmed sample beside its margin (``signoff sim signoff/cosqef.toml stability --corner tt
-j 6``, extracted core, samples 1 to 10 of signoff's fixed seeds):

============== ============== ============ =================
figure         least          greatest     standard deviation
============== ============== ============ =================
q code         4              7            1.07 codes
f0             2444.9 MHz     2445.7 MHz   0.27 MHz
loaded Q       29.1           31.5         1.03
gain           13.92 dB       15.14 dB     0.42 dB
margin         10 codes       12 codes
============== ============== ============ =================

Every sample trims at f = 7, as the nominal one does. Mismatch moves f0 by under 1 MHz,
far less than a code's step, and the Q trim absorbs the spread of the negative-gm pair
and its DAC, so loaded Q stays within 1.6 of the nominal 30.0.
