Temperature slope of the negative-gm tail
=========================================

The codes are trimmed at 27 C and 1.2 V and then held while temperature and supply move,
so the negative conductance of the cross-coupled pair must follow the tank's loss on its
own. The spiral's loss rises by about 0.28 %/K, which asks for Gneg of about 6.4 mS at
-20 C, 7.7 mS at 27 C and 9.3 mS at 85 C (0.83 and 1.21 times the trimmed value).

Pair gm at fixed current
------------------------

One device of the pair (sg13_lv_nmos, W = 40 um, L = 0.13 um, ng = 8, gate and drain at
1.2 V) was simulated at a fixed drain current of 2 mA with the typical models. The
figures come from a scratch operating-point run of the device alone in ngspice, which
is not kept in the project:

====== ========== ========
temp   gm (mS)    Vgs (V)
====== ========== ========
-20 C  15.47      0.740
27 C   14.76      0.722
85 C   13.68      0.703
====== ========== ========

gm at fixed current falls 7.3 % from 27 C to 85 C and rises 4.8 % at -20 C. Between 1 mA
and 4 mA, gm follows the current to the power 0.57 to 0.65. The tail must therefore
change by about 0.68 times at -20 C and 1.56 times at 85 C, against 0.84 and 1.19 for
the PTAT reference.

Slope stage
-----------

cosqef_q_dac mirrors 2 x iref (100 uA at 27 C, PTAT) through a PMOS mirror into the node
ctat, which is loaded by a kit rppd resistor (R1) and a wide diode (M5). The diode's Vgs
falls with temperature, so the resistor takes a current that falls with temperature,
and the remainder in M5 rises much faster than PTAT. A 1 : 1 copy and a PMOS mirror of
1.9 feed the remainder into the DAC diode, whose gate drives every DAC unit and the base
current.

Because the remainder is a small part of the PTAT current, any error in the PTAT current
is multiplied several times in the remainder. The first cut used plain L = 0.3 um mirrors whose
drains follow vdd, and its tail moved 11 % for a 5 % supply step. M2 and M6 now have
cascodes (MC2, MC6) whose gates sit on the iref pin, which a 3 kOhm resistor (RS) lifts
about 0.15 V above the reference diode. The cascodes hold the mirror drains within a few
millivolts over the supply range, and the tail now moves about 5 %, most of it from the
DAC units' own output conductance.

The DAC tail at code 8 was simulated with the tail node held 0.75 V below vdd. The
figures come from scratch operating-point runs in ngspice of the netlisted block alone
(build/xschem/cosqef_q_dac.spice) with an ideal source on the tail, which are not kept
in the project:

======= ============ ============== ============== ==============
process tail 27 C    -20 C / 27 C   85 C / 27 C    1.14 V / 1.26 V
======= ============ ============== ============== ==============
tt      4.50 mA      0.54           1.57           -5.2 % / +4.8 %
ss      3.35 mA      0.44           1.73           -5.7 % / +5.4 %
ff      5.72 mA      0.61           1.45           -5.0 % / +4.5 %
======= ============ ============== ============== ==============

The slope meets the 1.56 wanted at 85 C but falls further than wanted at -20 C, because
the subtraction is nearly linear in temperature while the need is convex. R1 was set so
that loaded Q falls by about the same amount at both ends. With the whole filter trimmed
at typical (q = 8, Q 31.2) and the codes held, the ac bench gave (``signoff sim
signoff/cosqef.toml ac --corner tt --at ...``, schematic):

============ ========== =========
condition    loaded Q   gain (dB)
============ ========== =========
27 C, 1.2 V  31.2       14.9
-20 C        23.6       12.1
85 C         25.5       13.2
1.14 V       28.5       14.0
1.26 V       34.0       15.7
============ ========== =========
