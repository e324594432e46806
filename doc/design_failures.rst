Design failures
===============

Each entry records a first cut that missed, why it missed, and what changed.

Input tail above its budget
---------------------------

The input pair's tail was first drawn as 120 times the 50 uA reference diode for 6 mA.
At typical it carried 7.65 mA, because the tail sits at 0.45 V while the diode sits at
0.55 V and drain-induced barrier lowering lifts the ratio. With the buffer's sinks lifted
the same way (1.31 mA each) the filter drew 14.3 mA, 17.2 mW at 1.2 V, over the
specification's 16 mW. The tail and the sinks were resized by the simulated ratios
(88 and 15 times the diode), which gives about 5.6 mA and 1 mA.

Negative-gm tail with too little temperature slope
--------------------------------------------------

The slope stage first subtracted Vgs/R from a PTAT current using the DAC's own diode,
2 um wide at 44 uA. At that current density the diode's Vgs rises with temperature, so
the subtracted current grew at 85 C and the tail rose only 1.30 times from 27 C to 85 C.
With the inductor's loss rising 0.28 %/K, loaded Q fell from 33 to 22 at a fixed code.
The subtracting diode is now a separate 8 um device at low current density, whose Vgs
falls with temperature, and a second mirror copies the remainder into the DAC diode.
The first runs of both versions were scratch AC sweeps of the whole filter at typical
with an ideal 1 nH stand-in for the spiral.
