Corners, crossings and mismatch
===============================

The filter is trimmed at 1.2 V and 27 C at each process corner, and the codes are then
held while supply, temperature and the passives move. This note gives the trimmed figures
at the five corners of the specification, at the ten crossings of its ranges that the
corners leave out, and under mismatch. Every figure here comes from the whole filter with
the extracted core (``build/gds/cosqef_core.gds``, capacitance only, the fingers of each
PCell merged by ``make core-extracted``) and the tank-path resistance estimate of 0.08 Ohm
a side in spice/cosqef.spice; the buffer is simulated from its schematic. The runs were
made on 2026-12-23 on the core drawn for its DC currents (doc/layout.rst), with the fixed
capacitors at 32.75 um and the unit at 10.35 um, and are those of ``signoff run
signoff/cosqef.toml`` and ``signoff run signoff/cosqef_crossings.toml``, which CI makes.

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
tt           7 (7.00)    6      2440.0     30.5     14.67     18.5, 20
slow_cold    2 (1.77)    9      2441.9     26.0     13.03     21, 20.5
slow_hot     2 (1.77)    9      2428.1     22.6     12.02     21, 20.5
fast_cold    14 (13.52)  3      2438.0     29.7     14.31     16, 16
fast_hot     14 (13.52)  3      2424.0     27.8     14.23     16, 16
============ =========== ====== ========== ======== ========= ===================

The reach bench of the same run, at the trim condition (extracted core), gives:

========== ====== ============== ============= ================
process    q code Q step         q_max_tank6   loaded Q, q = 0
========== ====== ============== ============= ================
ss         9      8.8 %          34.8          15.8
tt         6      12.0 %         116.4         17.6
ff         3      14.5 %         1121.7        20.5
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
q_max_tank6 = 34.8 at slow_cold (above). On the core as first drawn the same bench read
41.0, and with twice the core's part, 0.11 Ohm a side, 35.3 (``signoff sim
signoff/cosqef.toml reach --corner slow_cold --samples 0`` on a copy with rwindp and
rwindn at 0.11 Ohm). That run with twice the estimate was not repeated on the redrawn
core.

Crossings
---------

``signoff run signoff/cosqef_crossings.toml`` (extracted core, SIGNOFF PASS), which CI
makes. The margin is the number of Q codes from the
trimmed code to the first code whose kicked transient grows; where no code up to 31 grows,
the bench counts to 32.

========================== =========== ====== ========== ======== ========= ======
crossing                   f code      q code f0 (MHz)   loaded Q gain (dB) margin
========================== =========== ====== ========== ======== ========= ======
slow_high_hot              2 (1.77)    9      2427.0     25.8     13.46     23
fast_low_cold              14 (13.52)  3      2438.7     25.7     12.83     13
fast_low_hot               14 (13.52)  3      2424.9     24.4     12.88     13
typical_high               7 (7.00)    6      2439.6     33.2     15.53     11
slow_high                  2 (1.77)    9      2434.8     32.5     15.44     14
fast_high                  14 (13.52)  3      2431.9     31.2     15.11     9
slow_cold_best_passives    14 (13.54)  16     2439.4     25.6     12.90     16
slow_hot_best_passives     14 (13.54)  16     2425.9     22.7     12.11     16
fast_cold_worst_passives   2 (1.77)    0      2441.2     32.2     15.01     8
fast_hot_worst_passives    2 (1.77)    0      2426.4     30.7     15.05     8
========================== =========== ====== ========== ======== ========= ======

Every crossing meets the targets above; the thinnest are slow_hot_best_passives in loaded
Q and gain (22.7, 12.11 dB), the two crossings with ff and worst-case passives in margin
(8 codes), and fast_low_hot in f0 (15.1 MHz below 2.44 GHz). Before the
slope stage was reworked, ss with best-case passives at 1.14 V and -20 C trimmed at q = 21
and read loaded Q 15.5 and 8.6 dB on the schematic. The crossings with ff and worst-case
passives trim at q = 0, the lowest code, and read the highest loaded Q (32). The frequency
code follows the MIM corner more than the MOS corner: ss with best-case passives trims at
f = 14 and ff with worst-case passives at f = 2.

Mismatch
--------

The stability row is judged under ten fixed-seed mismatch samples at typical, and every
sample is trimmed on its own. The stability bench prints f0, loaded Q and gain of each
trimmed sample beside its margin (the stability bench of ``signoff run
signoff/cosqef.toml``, extracted core, samples 1 to 10 of signoff's fixed seeds):

============== ============== ============ =================
figure         least          greatest     standard deviation
============== ============== ============ =================
q code         4              7            0.97 codes
f0             2439.7 MHz     2440.6 MHz   0.26 MHz
loaded Q       28.6           31.6         0.85
gain           13.87 dB       14.92 dB     0.32 dB
margin         10 codes       14 codes
============== ============== ============ =================

Every sample trims at f = 7, as the nominal one does. Mismatch moves f0 by under 1 MHz,
far less than a code's step, and the Q trim absorbs the spread of the negative-gm pair
and its DAC, so loaded Q stays within 1.9 of the nominal 30.5.
