Temperature slope of the negative-gm tail
=========================================

The codes are trimmed at 27 C and then held while the temperature moves, so the
negative conductance of the cross-coupled pair must follow the tank's loss on its own.
The spiral's loss rises by about 0.28 %/K, which asks for Gneg of about 6.4 mS at
-20 C, 7.7 mS at 27 C and 9.3 mS at 85 C (0.83 and 1.21 times the trimmed value).

Pair gm at fixed current
------------------------

One device of the pair (sg13_lv_nmos, W = 40 um, L = 0.13 um, ng = 8, gate and drain at
1.2 V) was simulated at a fixed drain current of 2 mA with the typical models
(operating point, ngspice, schematic):

====== ========== ========
temp   gm (mS)    Vgs (V)
====== ========== ========
-20 C  15.47      0.740
27 C   14.76      0.722
85 C   13.68      0.703
====== ========== ========

gm at fixed current falls 7.3 % from 27 C to 85 C and rises 4.8 % at -20 C. Between 1 mA
and 4 mA, gm follows the current to the power 0.57 to 0.65. The tail must therefore
change by (0.83 / 1.048)^(1/0.6) = 0.68 times at -20 C and (1.21 / 0.927)^(1/0.6) = 1.56
times at 85 C, against 0.84 and 1.19 for the PTAT reference.

Slope stage
-----------

cosqef_q_dac mirrors 2 x iref (100 uA at 27 C, PTAT) into a node loaded by a kit rppd
resistor and a wide, lightly biased diode. The diode's Vgs falls with temperature, so the
resistor takes a current that falls with temperature, and the remainder rises much faster
than PTAT. A 1 : 1 mirror and a PMOS copy of 1.25 feed the remainder into the DAC diode,
whose gate drives every DAC unit and the base current.

The DAC diode current and the tail at code 0 were simulated with the tail node held at
0.48 V (operating point, ngspice, schematic, typical models):

====== ================ ============= ===============
temp   DAC diode (uA)   tail (mA)     tail / 27 C
====== ================ ============= ===============
-20 C  30.8             1.41          0.66
27 C   48.3             2.15          1.00
85 C   68.9             2.97          1.38
====== ================ ============= ===============

The slope is steeper than PTAT by about 2.5 times but is still short of the 1.56 wanted
at 85 C, so loaded Q falls at the hot corners. The rows at every corner show by how much.
