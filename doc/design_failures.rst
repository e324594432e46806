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
(88 and 15 times the diode), which gives about 5.6 mA and 1 mA. These currents come
from scratch operating-point runs of the schematic at typical, not kept in the project.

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

Inductor feed resistance
------------------------

The first top level joined the spiral to the core through 120 um of 6 um wide
TopMetal2 (0.3 Ohm a side). That resistance is in series with the spiral's own 1 Ohm a
side, so it raised the tank's loss from 8.2 mS to 10.6 mS, and the trim needed q = 30 of
31 for Q 30. The spiral now abuts the core with 40 um by 10 um feeds (0.05 Ohm a side),
and the tank's loss is 8.6 mS. The loss of each branch came from a scratch AC run at
2.44 GHz with a current injected across the tank and a 0 V probe in each branch
(schematic, typical).

Q DAC too weak for the tank at Q 6
----------------------------------

With 12 base units and units of 3.5 times the DAC diode, the reach bench topped out near
Q 29 with the tank's Q at 6, and at the slow process it reached only Q 26. The pair's
gm follows its current only to the power 0.5 to 0.6 at these currents, so the top code
must carry about 1.7 times the trimmed tail at typical and more at the slow process.
The unit is now 4 times the DAC diode and the DAC diode current was raised, so that the
trim lands near q = 8 at typical and q = 10 at the slow process, and the top code gives
Q 37 at the slow process (``signoff sim signoff/cosqef.toml reach --corner slow_cold``,
schematic).

Supply sensitivity of the slope stage
-------------------------------------

The first slope stage moved the negative-gm tail by 11 % for a 5 % supply step, so the
slow corners at 1.14 V lost a fifth of their loaded Q and the fast corners at 1.26 V
gained a third. slow_hot read Q 17.2 and 9.6 dB of gain (``signoff sim
signoff/cosqef.toml ac --corner slow_hot`` on the first slope stage, schematic). The cause was the output
conductance of the L = 0.3 um mirrors whose drains follow vdd, multiplied by the
subtraction in the slope stage. Cascodes on the two NMOS mirrors that feed and copy the
subtracting node, biased from the iref pin, brought the tail's supply step to about 5 %
(see the temperature slope note), and slow_hot now reads Q 20.7 and 11.2 dB in the
same bench.

Frequency step at the slow corners
----------------------------------

With unit capacitors of 163 fF the ac bench measured a 22.5 MHz step to the next code at
slow_cold, over the 22 MHz allowed for the trim's rounding. The worst-case MIM corner
makes every bank capacitor 10 % larger while the fixed parasitics stay. The unit is now
155 fF, which gives 16 MHz to 21 MHz over the five corners in the clean-clone CI run of
2026-12-22 (schematic) and still leaves one code free at each end of the range.

Bench stop times rounded to six digits
--------------------------------------

The p1db bench failed at slow_hot with "transient stopped at 3.96874E-07 s of
3.96874E-07 s". ngspice takes a stop time passed from a vector as six printed digits,
so the run ended a few femtoseconds short of the exact value and the bench's 1 ppm
check read that as a truncated run. The check now allows 10 ppm, under one 4 ps step,
and the window coverage check still catches a run that ends early. The stability bench
met the same rounding and compares its look times to 10 ps.

Stability bench stopped on a heavily damped code
------------------------------------------------

At ss with best-case passives, 1.14 V and -20 C, the stability bench stopped with
"envelope at q code 21 fell below 20 uV with only 2.89 e-folds fitted". A code far above
the trimmed one can be damped so hard that its ring reaches the simulator's floor before
three envelope time constants have been fitted, and the bench treated that as a failed
measure. A ring that falls more than two e-folds from the kick to the floor has decayed,
so the bench now judges it as decaying with its fitted rate ("fell to the floor"). When the
ring is under the floor by the first window, the rate comes from the ring just after the
kick and the first window. The stand-in cases with 6 mS and 12 mS of extra loss above
code 16 in tests/test_stability.py hold both paths.

Loop sinks with narrow fingers
------------------------------

The translinear slope stage first took its two input currents from 0.5 um wide copies of
the 2 um nbias diode. A narrow finger's threshold moves with the MOS corner, so each
copy gave 0.66 of its nominal share at ss and 0.81 at ff, and the product of the two
moved the tail by -18 % and +22 % before the trim. The sinks now have 1 um fingers,
which spread about 5 % each. The figures come from scratch operating-point runs of the
mirrors alone at -20 C, 27 C and 85 C (schematic).

Loop output out of weak inversion
---------------------------------

With MPB and MPD four times as wide as MPA, the loop gave 37 uA to 51 uA into the DAC
diode at 27 C, and twice that at 85 C. MPD then left weak inversion, and its drain
reached the DAC diode's gate with under 0.1 V to spare at ss and 1.14 V, so the 85 C ratio
fell to 0.9 to 1.4 against the 1.6 to 1.8 needed. MPD is now as wide as MPA, MPB three
times, and the DAC diode is a fraction of a unit, so the loop gives 33 uA at 27 C. The
ratios came from scratch runs of the block alone over the corners (schematic).

DAC switches too narrow for the larger units
--------------------------------------------

With 4 um of switch per unit, the switches dropped 90 mV at 7 mA at ss and 85 C, and the
units' drains sat at 0.25 V, where a unit's current moves about 6 % per 0.1 V of drain.
Every switch is now 12 um per unit, and the drop is under 50 mV at the same condition
(scratch operating-point run of the block alone, schematic).

Q DAC without reach at the slow corners
---------------------------------------

The first sizing of the new DAC had 19 base units and a unit current that put the
typical trim at q = 13. The slow process trimmed at q = 19, the top code gave only 1.3
times the trimmed tail, and the reach bench read q_max_tank6 = 17.8 (``signoff sim
signoff/cosqef.toml reach --corner slow_cold --samples 0``, schematic). With 16 base
units it read 24.1 at q = 13. The DAC diode is now 1/6.7 of a unit, so the slow process
trims at q = 9 with 1.9 times its tail at the top code, and the bench reads 31.4. The
fast process then trims at q = 2, where one code moves loaded Q by 12 % to 13 %.

Pair dummies that LVS kept
--------------------------

The first dummy fingers at the ends of the input pair and the negative-gm pair shared
the pair's outer source and had their gates on vss. LVS then counted them as extra
devices (source and drain on the tail node, gate on vss), because only devices whose
terminals are all on one net are dropped. Each dummy's gate is now tied by Metal1 to
the strips on both sides of it, so gate, source and drain sit on the tail node and the
dummy drops out. The first try was a `signoff run --only lvs` on the drawn pairs alone.

Gate lines joined across a well gap
-----------------------------------

The row drawing first joined every run of gate straps of one net on one side into one
Metal1 and Metal2 line. The z gates of MPD and MPC lie in different wells 6.6 um apart,
so their line crossed the tap risers between the wells and shorted y, s and z. LVS
showed MPA and MPC as parallel devices. A line now joins only straps of one active or
straps closer than 1.5 um. The short was found by probing Metal1 to Metal4 connectivity
of the GDS with a scratch KLayout script.

Drain strips of facing array rows on top of each other
------------------------------------------------------

The two rows of each DAC row pair share one channel of tracks between them. With both
rows at the same x, a drain strip rising from one row overlapped the strip falling from
the row opposite, which shorted base to bit1 and, through the gate riser, base to ndac.
The rows now sit half a strip pitch apart (each shifted a quarter, which keeps every unit
pair point-symmetric), the units are 0.6 um apart, and the gate risers sit 1 um past the
last strip. Found by `signoff run --only lvs` and a scratch connectivity probe.

Tank rails on a single via stack
--------------------------------

Each tank rail first reached the pairs' Metal3 tracks through one via_stack with three
Via3 and three Via4 cuts, which core.py reported as about 7 Ohm from the bank's edge to
each pair. The rails now sit on Metal4 to TopMetal1 plates as wide as the rail with via
fields between them, and the path is about 0.5 Ohm, set by the Via3 row on each Metal3
track.

Capacitor bank rails too wide for the slit rule
-----------------------------------------------

The bank's tankp and tankn rails were first drawn as solid TopMetal2 sheets, about 61 um
wide over the fixed capacitors and 47 um wide over the unit arrays. KLayout's extra rules
flagged both as Slt.c.TM2, because TopMetal2 wider than 30 um needs slits. The rails now
carry 2 um wide open slits in short lengths, one line between the second and third unit
columns and one over each fixed capacitor, and any slit that would come within 0.5 um of
a TopVia2 is left out. The failure and the fix were seen in the DRC of the bank drawn
alone by ``layout/bank.py`` (``signoff run`` with ``--only drc,lvs`` on a private analog
configuration).

Capacitor bank switch spines with too few vias
----------------------------------------------

The first switch spines were two via columns wide from Metal1 to Metal5, so the four via
levels between each bit's bottom plates and its switch came to about 0.3 Ohm at the MSB,
a fifth of the switch's own 1.6 Ohm. The spines are now 3 um wide on Metal1 to Metal3, and
Metal3 and Metal4 run under each bit's whole Metal5 strap with Via3 and Via4 over its full
area, which brings the MSB's plate-to-switch path to about 0.12 Ohm. The figures are the
squares and vias printed by ``layout/bank.py``, priced at the process specification's
sheet and via resistances (layout estimate, no simulation).

Frequency trim off the bank's end on the extracted core
-------------------------------------------------------

With the schematic's fixed capacitors (33.58 um) the extracted core trimmed typical at
f = 4, and the slow corners ran off the code range ("f0 at f code 0 is 2415.46 MHz,
below the target"). The drawn bank adds about 186 fF across the tank at f = 0, and its
step per code is about 8 % smaller than the schematic's. A smaller fixed capacitor alone
put typical at f = 7 but left the fast corners at f = 15 (interpolated code 14.6), because
the process ends then lay 12.9 codes apart. The unit capacitor went from 10.15 um to
10.55 um, which brings them to 11.7 codes apart with the slow corners' step at 21.5 MHz,
and the fixed capacitors to 32.45 um, which centres the range: typical trims at f = 7
(7.11), the slow corners at 2 (1.92) and the fast corners at 14 (13.6). The figures come
from ``signoff sim signoff/cosqef.toml ac --samples 0`` on the extracted core, simulated
finger by finger. The bank was centred once more on the merged extraction (next entries).

Q DAC step against the passive crossings
----------------------------------------

The Q DAC's code step stays over 10 % of loaded Q at typical and at the fast process.
With the translinear slope stage the trimmed tail still moves with the MOS corner
(0.87 at ss, 1.15 at ff) and with the rppd corner, so the trimmed code spans q = 0 at ff
with worst-case passives to q = 14 at ss with best-case passives. The base current is
bounded by the first of these, where q = 0 must stay under loaded Q 40, and the top
code by reach at ss. Three sizings were recorded in the slope stage's runs (19 and 16
base units with the DAC diode at 1/6.7 of a unit, in the entry above) and a fourth here:
13 base units with the DAC diode at 1/8 of a unit, chosen so that reach holds with the
drawn core's tank-path resistance (q_max_tank6 40.5 at slow_cold). It gives a step of
9.4 % at the slow process, 12.4 % at typical and 16.2 % at the fast process (``signoff
sim signoff/cosqef.toml reach --corner slow_cold,tt,fast_cold --samples 0``, extracted
core, per finger). On the merged extraction with the re-centred bank the same sizing reads
9.5 %, 12.6 % and 16.6 %, with q_max_tank6 41.0 at slow_cold (doc/corners.rst). A finer
step at every corner needs a tail whose absolute value follows the pair's gm over the
MOS and resistor corners, or a sixth DAC bit, and stays open in signoff/pending.

Extracted core too slow for CI
------------------------------

Magic writes every drawn finger as a device of its own, so the first extracted core held
1082 MOS devices, 272 of them dummies tied to one net, against 35 in the schematic. One
ac run at typical took 46 s, a stability run 10 to 12 minutes and a p1db run over
30 minutes; the CI run of the commit that first simulated this netlist at every corner
took 89 minutes and ended SIGNOFF FAIL. ``layout/merge_fingers.py`` now merges the
parallel fingers into one device each and drops the tied dummies, keeping every parasitic
capacitor, and the three configurations simulate that netlist: 7 s, 45 s and 100 s for
the same runs (doc/layout.rst). The per-finger netlist carried about 10 % more gate
and drain capacitance than the merged one, so the bank was centred again: with the
fixed capacitors at 32.45 um typical trimmed at f = 8 (7.84); at 32.75 um with the unit
at 10.55 um the slow corners' step to the code below was 22.5 MHz, over the own row's
22 MHz; with the unit at 10.35 um typical trims at 7 (7.27), the slow corners at 2 (2.02)
with a 21.5 MHz step, and the fast corners at 14 (13.82) (``signoff sim
signoff/cosqef.toml ac --samples 0 -j 5``, merged extraction, 2026-12-23).

Start-up bench probing a schematic net name
-------------------------------------------

The start-up bench read the bank's MSB node as ``xdut.xcore.xbank.sp3``, the schematic's
hierarchical name. The extracted core is flat, and signoff names that net
``xbank_sp3``, so the bench stopped at every corner with "no such vector as node_p" and
the row bank_startup was not measured. The part of the CI output of the 89-minute run
that is on record does not name its failed rows, so whether this was among them was not
seen there; the bench failed the same way when run alone on the extracted core. The bench
now probes ``xdut.xcore.xbank_sp3``, as the ac bench already probed
``xdut.xcore.xgm_common``, and reads 0.14 MHz at typical and at most 0.51 MHz over the
corners (``signoff sim signoff/cosqef.toml startup --samples 0 -j 5``, merged
extraction).


Model's f0 above the tank's resonance
-------------------------------------

The first model took one conductance per code at the carrier and read f0 5.5 MHz below
the transistors at typical (2440.0 against 2445.5 MHz), with the gain within 0.04 dB. The
spiral's loss conductance falls by about 0.35 mS over 49 MHz, so the response peaks above
the frequency where the susceptance crosses zero. The model now takes the slope of the
outer block's conductance from its three AC points and integrates
(2C - j dG/dw) dV/dt, which lifts its f0 to within 0.14 MHz of the transistors at every
corner (``signoff sim signoff/cosqef.toml model --samples 0 -j 3``, 2026-12-23). A
known-answer test of a tank with a falling conductance (tests/test_model.py) holds the
peak's shift.

Model held at rest in Icarus
----------------------------

Two Icarus Verilog 13 behaviours kept the first model at rest, so that it printed a gain
of zero. ``$isunknown({q, f})`` on a concatenation returned true for known codes, and a
``bit`` given a value in its declaration was initialised after the initial block that
set it, which cleared the flag saying that the parameters were read. The model now
calls ``$isunknown`` on each code, and sets every such value inside its initial block.
Verilator was not affected.

Tone measured before the Q DAC settled
--------------------------------------

With the trimmed word loaded through cosqef_ctrl during the tone transient, a window
starting five envelope time constants (19.5 ns) after the load read 14.85 dB at typical,
0.4 dB above the 14.47 dB of the same codes held from time zero. The Q DAC's tail node
settles with a time constant of about 17 ns, four times the envelope's. The window now
starts 100 ns after the load, or five envelope time constants if that is longer, and the
bench stops if the two halves of the window differ by more than 0.01 dB (largest seen
0.0036 dB, at slow_cold). The figures come from modified copies of the tone bench's run
deck at typical, not kept in the project.

Control logic dead after the trim's first reset
-----------------------------------------------

The first plan kept cosqef_ctrl in the circuit through the whole tone bench, with the
trim's codes added in series. The Icarus engine behind d_cosim runs once per ngspice
process, and every ``reset`` of the trim reloads the circuit, after which ngspice reports
that the VVP simulation has already run and cannot be reused. The harness now leaves
the logic out while the trim runs (``code_logic = 0``), and the tone bench brings it in
with one last ``reset`` before the transient, with the bridges driving the code pins
through the 1 kOhm source resistance.

Planted DAC slip that stopped the trim
--------------------------------------

The first planted fault for the model bench drew the Q DAC's bit 3 with four units in
place of eight. The slow corners trim at q = 8, so their trim stopped on the loaded Q
falling from q = 7 to q = 8, and two of the five model runs gave no value. signoff does
not count a row without a value as caught, and the clean-clone CI run of that commit
ended SIGNOFF FAIL on faults. The slip now sits on bit 4 (eight units in place of
sixteen), which no corner's trim reaches. The model bench then measures every row at
every corner, and the DAC row reads -1464 to -1003 uS against its 25 uS floor
(``signoff sim signoff/cosqef.toml model --samples 0 -j 5`` on a patched copy,
2026-12-23).

Core rails drawn at minimum width
---------------------------------

The core's DC links were 0.6 um Metal4 lines, and all of its ground current left through
one 0.6 um line to a single vss pin. The capacitance-only extraction treats these rails as
ideal, so nothing showed the loss. On the resistance-and-capacitance extraction at tt, with
f = 7, q = 5 and the tank at vdd, vss rose 85.3 mV inside the core, the input tail fell
from 5.43 to 3.95 mA (-27.2 %) and the negative-gm tail from 4.67 to 3.34 mA (-28.5 %). At
the other corners the losses were -21 to -36 % and the rise 67 to 118 mV. The links
carried about 7.8 mA/um (tail) and 17 mA/um (vss). Every DC path is now drawn for its
current at no more than 1.5 mA/um, and signoff/cosqef_core_rc.toml judges the result.
These figures come from ``signoff run signoff/cosqef_core_rc.toml`` and ``signoff sim
signoff/cosqef_core_rc.toml bias --corner C --samples 0`` on the landed layout
(2026-12-23, extracted layout against schematic).

Negative-gm tail strap under the pair's gate line
-------------------------------------------------

The redrawn negative-gm row first took its tail track below the pair, so that a Metal3 to
Metal5 strap could leave it to the left. The source strips then crossed the Metal2 line of
the tankp gates below the active, and LVS found eight tail terminals on tankp. The tail
track is back over the active, doubled in Metal4 (the via farms' Metal4 now covers only the
tank tracks' band), and it leaves at both ends of the pair, beyond the rails, down to the
strap in the gap between the pairs. Each end carries half the tail.

Lumped source leads in the resistance extraction
------------------------------------------------

With the input tail's sources rising to the vss plane through one via plate on its vss
track, the extraction read the tail sources 4.4 mV above the pin and the input tail 2 %
low. Magic joins each 8 um source strip to its device at one point, so a strip's whole
Metal1 and contact resistance (about 6 Ohm) carries its 0.45 mA, where the drawn strip
feeds its current in along its length. The tail halves' source strips now also rise to
the plane straight from the active, below the common track, and the largest rise is
3.5 mV. The figures come from ``signoff run signoff/cosqef_core_rc.toml`` runs of
2026-12-23 on the intermediate layouts.

Slope stage grounded away from its diode
----------------------------------------

The nbias diode M1 was first moved beside the input tail it mirrors, with MA and MC, its
other mirrors in the slope stage, left on the vss plane. nbias then stood 3.5 mV above the
schematic's, MA and MC carried more, and the slope stage, whose output goes as
I(MA) I(MC) / I(MPB), lifted ndac by 8 mV and the negative-gm tail by 5.6 %. M1, MA and MC
now sit together and take their ground from the right tail half's vss track over their own
Metal4 line, and MD's source rises to the plane beside the array. The tails now read
-0.34 % and +1.77 % (``signoff run signoff/cosqef_core_rc.toml``, 2026-12-23). Drawing M1 as
two 1 um fingers, so that each of its source leads carries what MA's and MC's carry, brought
the negative-gm tail to +1.3 %, but it also moved every nbias mirror's ratio by 6 % (the
input tail to 5.75 mA on the schematic), so M1 keeps its one 2 um finger.

Slits closed at both ends
-------------------------

The vss plane is over 30 um wide, so it is cut into strips, and the strips were first
joined at both their ends. Each slit was then a hole in one polygon, and the kit's rule for
wide Metal5 (0.6 um between lines wider than 5 um) read a 0.22 um slit beside the
reference row as a space. The strips now join only along the bottom edge, where the pins
are, and a slit is 0.6 um wide wherever no unit's via stack is in the way.

Fill exclusion read by the extraction
-------------------------------------

The kit's fill exclusion was first drawn in the core's GDS, each layer's nofill purpose
over the bank, the rails and the pairs. signoff's LVS, which reads the GDS through Magic,
found 178 nmos and 3 rppd where the schematic has 28 and 13, because the Activ purpose
(1/23) reads as diffusion. With Activ's left off, LVS passed, but the crossings' trim ran
off the top of the bank: Magic had dropped the wiring capacitance under every nofill shape
(tankp's fell from 237 fF to 62 fF in the merged netlist), so every corner trimmed about two
codes higher, and at ff with best-case passives at 1.14 V and -20 C the highest code left
f0 at 2451.8 MHz. The exclusion is now written into a GDS of its own for the chip to merge
before fill, and the core's GDS leaves it out (``signoff run signoff/cosqef_crossings.toml``
and ``make core-extracted``, 2026-12-23).

Finger merge across PCells
--------------------------

The first merge joined every finger on the same model, length and nets, so the 13 base
units became one device of ng = 104 and bit 4 one of ng = 128. The kit scales the outer
fringe as cfrw = 2e-16/ng, so this removed fringe that the drawn PCells have. The layout
scripts now list their PCells and the merge keeps each one at its own ng. On the landed
layout f0 at tt moved from 2445.5 to 2441.6 MHz (``signoff sim signoff/cosqef.toml ac
--corner tt --samples 0``, 2026-12-23).

Lumped dummy junctions
----------------------

On a device whose terminals share one net, Magic wrote the node's whole Metal1 area and
perimeter (52.7 um^2 and 512 um on xgm_common, 69.3 um^2 and 690 um on tail) as one
terminal's junction and 0 for the other. The common node carried 141 um^2 of junction
against 93 um^2 drawn. The dummies now carry their drawn diffusion, and the merge checks
every node against the drawn figures.

KLayout exits 0 when a deck cannot write its report
---------------------------------------------------

The first antenna run was given a relative report path. The deck resolved it under
build/gds/ and stopped, and KLayout still exited 0. layout/kit_deck.py now uses absolute
paths, deletes the old report first, and fails when no readable report on cosqef_core
appears.

make stopped on a missed row
----------------------------

The typical target stopped at the first non-zero exit from ``signoff sim``. On a fresh
clone the reach bench exited 1 for q_range_low (a stretch row) and q_step (listed as out
of reach), so ``make`` ended with an error after 3.5 minutes and printed no table.
``signoff sim`` also exits 1 for a run that failed, so the exit code cannot tell the two
apart. The Makefile now keeps each bench's exit code, and benches/typical.py reads the
bench's table, values and run logs. It stops only on a row that was not measured or on a
missing or garbled file, and names the bench. With PDK_ROOT unset, xschem had run with an
rcfile path under /ihp-sg13g2 and failed without naming the cause; the Makefile now checks
the kit and each goal's tools when it is read.

Operating point that needs gmin stepping at slow_cold
-----------------------------------------------------

At slow_cold ngspice's first Newton solve of the core's operating point is singular at node
iref, on the schematic and on the extraction. Gmin stepping then converges to a plausible
point (input tail 4.59 mA, negative-gm tail 2.34 mA on the schematic). The bias bench
accepts a solve that ngspice completes by stepping and fails only on a lost analysis.
Whether the Q DAC's loop has a second operating point at that corner was not checked.

Gmin-stepping notes inside the model bench's records
----------------------------------------------------

On the redrawn core, the model bench's block deck at slow_cold needs gmin stepping for
some operating points, and ngspice's note about it landed in the middle of a record line,
because the bench read the deck's standard output and standard error as one stream and
echo writes its words one by one. The parameter reader stopped on the garbled line, so
every model row gave no value at slow_cold and the planted DAC slip had nothing to catch.
model/bench.py now keeps each tool's standard error in a file of its own, reads the records
from standard output only, and still stops on any error line in either (``signoff run
signoff/cosqef.toml`` and ``signoff sim signoff/cosqef.toml model --corner slow_cold
--samples 0``, 2026-12-23).

Tank wiring far from the spiral's feeds
---------------------------------------

The core drawn for its DC currents read 41.1 mOhm a side of tank wiring at f = 15 on its
resistance-and-capacitance extraction (tank_loss bench, tt, q = 6), against the 25 mOhm
that the stand-in allows. The fixed capacitors, two thirds of the tank's capacitance, sat
at the bank's far edge from the feeds, so their current ran the length of the rails, and
each top plate reached its rail through a TopMetal1 band across the axis that landed on
29 TopVia2 cuts. Moving only the port labels to the fixed capacitors' edge read 25.6 mOhm,
so the bank is now mirrored with its fixed capacitors at the feeds. Each top plate takes
TopVia2 from its own rail over its whole area, each bottom plate crosses the axis on
Metal3 to Metal5 to a landing under the other rail, and the two capacitors sit
point-symmetric about the centre. The bank's bottom plates from bit 1 up are doubled in
Metal3 and Metal4. The figure is now 21.7 mOhm (``signoff sim signoff/cosqef_core_rc.toml
tank_loss --corner tt --samples 0``).

Switch-node resistors left open by the taller bank
--------------------------------------------------

The first mirrored bank failed LVS with two rppd ends off vss and bit 3's switch nodes
unmatched. The fixed capacitors' rows made the bank 21 um taller, so the switches moved up
while the 80 um rppd that hold the switch nodes at vss stayed put. Bit 3's Metal2 jog then
missed its spine, and bit 2's jog ran over bit 3's resistor contact. The resistors now
start a fixed distance below the unit array, as they did before. The same run failed
TM2.a, because the rails' slits started 1 um from the feed edge, and they now start at
2.5 um.

Bank step at the slow corner after the redraw
---------------------------------------------

With less fixed parasitic capacitance the bank's share of the tank rose, and the step from
f = 2 to f = 1 at slow_cold read 22.0 MHz against at most 22. Doubling bit 0's long plate
strap in Metal3 and Metal4 had also added capacitance to its switch nodes and weakened its
step against bit 1's. Bit 0 keeps Metal5 alone, the unit capacitor went from 10.35 um to
10.2 um, and the fixed capacitors from 38.8 um to 39.0 um wide, so typical trims at
f = 7 (6.9) and the largest step at the corners is 21 MHz (``signoff sim
signoff/cosqef.toml ac --corner X --samples 0`` at the five corners, extracted core).

Via fields read as one node
---------------------------

With the fixed capacitors redrawn, the tank_loss bench read 24.4 mOhm a side, and the loss
sat between each bottom plate's terminal and a single node of the landing's via field.
Magic's resistance extraction joins an unbroken via array into one contact node, so the
current was modelled as crossing the whole landing in Metal5 before it rose. The TopVia1
and TopVia2 fields over the fixed capacitors are now cut into columns 8 um apart, which
gives the extraction a node in each column at the cost of a fifth of the cuts, and the
figure is 21.7 mOhm. Columns 4 um apart read 22.8 mOhm, because the cuts lost outweighed
the nodes gained.

The note on a bench's exit code above describes the Makefile before ``make`` ran its
benches in one ``signoff sim`` call; benches/typical.py now reads that one run's table and
logs and names the bench of each row that was not measured.

Switch strips doubled in Metal2
-------------------------------

The bank switches' source and drain strips are 8 um of 0.16 um Metal1 fed from one end,
and merging their resistors away took 42 uS off the tank_loss figure, so each strip was
doubled in Metal2 to its spine and the code lines moved up to Metal3. The wiring then read
19.2 mOhm a side, but the Metal2 strips of sp and sn lie side by side 0.3 um apart over the
whole finger, and their coupling across each switch raised every bit's off capacitance.
The steps fell to 15 to 17 MHz at tt, typical trimmed at 6.14 and slow_cold at f = 0,
outside the bank's code range (``signoff sim signoff/cosqef.toml ac --corner X --samples
0``). The strips were left in Metal1.

DAC diode grown to a unit without widening the loop output
----------------------------------------------------------

MD was first made one whole unit with MPD left at 200 um. The loop still put out about
30 uA, so each unit carried an eighth of its former current and the tail at q = 6 fell
from 4.9 mA to 0.52 mA. MPD is now eight times MPC (1600 um), so that it feeds one unit
at MPC's current density, and MP0 grew to 3000 um because it carries MPD's current too.
The figures came from scratch operating points of the core at tt, 27 C and 1.2 V, not kept
in the project.

Loop output in moderate inversion
---------------------------------

Widening MPD only to 800 um and narrowing MPC to 100 um gave the same ratio with less
area, but both then ran near moderate inversion and the tail's 85 C ratio fell 9 % to 16 %
under the need at tt, ss and ff. Raising the sinks' current to 34 uA with RF at 4.7 kOhm
made the stage flatter still (15 % to 21 % under the need at 85 C), even with the MPB to
MPA ratio cut to 2. The loop devices were kept at the former current densities (scratch
operating points of the core at -20, 27 and 85 C, not kept in the project).

Negative-gm tail's mismatch still above its row
-----------------------------------------------

The reference chain at L = 2 um (nbias diode 16 um, sinks 5.3 um, DAC diode one unit,
RF 1 um wide) takes the negative-gm tail's sigma/mean from 9.8 % to 2.19 % at tt over 30
samples, over the row's 2 %. The remainder is mostly MD against the units (about 1.2 %),
then the nbias diode and the sinks, whose offsets the loop counts about 2.7 and 1.7 times
because the tail goes as I(MA) I(MC) / (I(RF) - I(MC)). Larger sinks at this length carry
more current and flatten the slope (entry above), and a longer nbias diode would lengthen
the 5.4 mA input tail with it. The next step is a loop whose output is not a difference of
I(RF) and I(MC) (``signoff sim signoff/cosqef.toml tails --corner tt --samples 30
--schematic``).

Loop output steepness at a 0.27 mA unit within 2500 um of PMOS
---------------------------------------------------------------

With the loop cut to 2460 um of PMOS width at L = 1 um and the output raised to 0.27 mA,
every loop device runs in moderate inversion, and the 85 C ratio fell to 1.54 at tt and
1.53 at ss (need 1.69 and 1.83). The loop now runs at L = 0.5 um with the same widths,
which doubles every W/L in the same area and brings the ratios back within 10 % of the
need (temperature_slope.rst). Lowering the MPB to MPA ratio to 1 raised the 85 C ratio
to 1.61 but took the -20 C ratio 9 % under the need, and a longer RF moved both ratios the
other way. Narrowing MP0 from 1000 um to 600 um or widening MPD changed neither ratio by
more than 1 %. The stage kept MPB at 1.5 times MPA with RF at 18.5 um, which holds tt and
ff within 9 % and leaves ss at 85 C 16.5 % under the need. The figures came from scratch
operating points of the core at -20, 27 and 85 C, not kept in the project.

Input tail's local diode at 1:1
-------------------------------

A local diode for M3 fed 1:1 from nbias (M6 the size of M1, M5 at 6 um2) gave the input
tail 2.2 % sigma/mean at tt over 30 samples, over its 1.5 % row. Feeding M5 four times
the current lowered it to 1.57 %, and doubling M6 with a 1:2 PMOS mirror brought it to
1.43 %, which is what the schematic now holds. The 1.3 % aim was not reached, because
M5's area is M3's divided by the current ratio and M3 is held to about 700 um2 (scratch
mismatch runs of the core at tt, not kept in the project).

The local diode and its mirror then drew 0.3 mA, and the power bench read 15.96 mW at tt
against the specification's 16 mW (schematic). M3 now mirrors nbias directly at 2 um in
16 um fingers, as M1's single finger is, and takes 3360 um2 of gate in three rows. The
input tail's sigma/mean fell to 0.69 % (schematic) and the power to 15.5 mW. Note that a
2 um mirror built from 8 um and 32 um fingers read 125 times iref, not 88 times, because
the kit's models change with the finger's width, so M1, MA, MC and M3 share one finger
width.

Negative-gm tail's mismatch in the second cut
---------------------------------------------

With MA and MC copies of M1 (16 um x 2 um, one finger each), MD one unit and the loop at
L = 0.5 um, the negative-gm tail's sigma/mean read 1.85 % at tt over the 30 samples on the
schematic and 2.16 % on the extracted core, where the finger merge splits some devices
into more PCells and so draws other numbers. Holding mismatch off one group at a time on
the schematic gave 1.48 % without the loop's PMOS, 1.14 % without M1, MA and MC and 1.56 %
without MD. With 30 samples each figure is uncertain by about 13 %, so these shares are
rough, but the nbias diode and its copies lead. They enter the tail as
I(MA) I(MC) / (I(RF) - I(MC)), which counts M1's offset about 3.1 times, MC's 2.1 times
and MA's once, and their 2 um length is set by the input tail, which mirrors M1.

Loop PMOS at twice the area
---------------------------

The third attempt ran MPA, MPB, MPC and MPD at L = 1 um with twice their widths, which
keeps each W/L and quadruples each area. The negative-gm tail read 1.85 % on the schematic
as before, and the temperature ratios moved by under 0.3 %, so the loop was left at
L = 0.5 um, where it takes half the area. On the final extraction, with the input bias
resistors cut to 1.25 kOhm (below), the row reads 1.92 %, inside its 2 % but with little
margin. A loop whose output is not a difference of two currents, or a reference
whose mirrors need not share the input tail's length, would be the next step
(``signoff sim signoff/cosqef.toml tails --corner tt --samples 30 --schematic`` on
scratch copies of the schematic, not kept in the project).

Loop taps on current-carrying gate lines
----------------------------------------

On the resistance-and-capacitance extraction the negative-gm tail first read 2.6 % above
the schematic's (row tail_negative_gm, limit 2 %). MPB's gates tapped the x line
downstream of MPA's drain, where the 50 uA to MCA dropped 0.7 mV, and a millivolt between
MPA's drain and MPB's gate moves the tail by about 3 %. The loop row now runs MPB, MPD,
MPA, MPD, MPC and MP0 from left to right, with the x and z links at the right end, so that
both gate taps sit where no drain current flows. The row now reads 1.2 %
(``signoff run signoff/cosqef_core_rc.toml``).

Tail scale freed from the resistor and MOS corners
--------------------------------------------------

The DAC's unit current at the trim condition follows Vsg(MP0)/RF, so it moves with both
the MOS and the rppd corner, while the tank's need does not (the tail-need table in
corners.rst). Four loops were tried on the reference and slope stage alone, with one DAC
unit as MD and an ideal PTAT iref, from -20 C to 85 C over tt, ss and ff against typical,
worst-case and best-case resistors (scratch ngspice decks, not kept in the project). The
figures are the unit current's largest over smallest value over the nine corners, the
same at ff over ss with worst-case resistors, and the tail's ratios at tt:

========================================================= ========== ======== =============
loop                                                      max/min    ff/ss    tt ratios
========================================================= ========== ======== =============
as drawn then (I_B = I(RF) - I(MC))                       1.85       1.45     0.613, 1.646
I(MC) fed back into s, MA a Widlar source on rppd          1.48       1.29     0.718, 1.403
MA a Widlar on rhigh, I_B a Widlar on rsil (no Vgs)        1.22       1.11     0.758, 1.335
as above with I_B = I(rsil Widlar) - I(MC)                 1.20       1.15     0.744, 1.353
MA a Widlar on rppd in the loop as drawn                   1.64       1.37     0.660, 1.540
========================================================= ========== ======== =============

Every loop that takes the MOS corner out of the scale is far too flat for the need (0.656
and 1.690 at tt). A Widlar source in moderate inversion gives a ΔVgs that rises only as
about T^0.85, and the kit's resistors differ in temperature coefficient by at most
5400 ppm/K (rsil against rhigh), which cannot make up the rest. The steepness that the
tank needs comes from a Vgs, and with it the MOS corner. The loop was therefore kept. The
sizing that followed took the reach at the slow corners and the floor at ff with
worst-case passives as the binding pair, because the two share the worst-case resistor
corner; the passive crossings pair ss with best-case resistors, and the next entries
show what that missed.

Tank rung before the bias settled
---------------------------------

The startup bench kicks the tank 200 ns after a 100 ns supply ramp and compares its ring
with the AC f0 (own row bank_startup, 5 MHz). On the core with the matched reference it
read 5.15 MHz at fast_hot and 4.12 MHz at fast_cold, against 0.48 and 0.12 MHz before.
With the kick at 900 ns it read 0.96 MHz at fast_hot, so the filter had not settled. The
input gates charge their 20 pF coupling capacitors through the 10 kOhm bias resistors
(200 ns), and while the input pair's common node rises, the input tail M3, in triode and
1680 um wide, couples it into nbias. nbias then stood 22 mV above its final value 200 ns
after the ramp, and both tails with it (the bench's run at fast_hot with nbias and inp
printed). A start-up pull-up on nbias (a copy of M1 against a 46 kOhm rhigh, driving an
NMOS follower from vdd) was drawn first and moved the figure only to 5.08 MHz, because
nbias itself comes up within 50 ns; it was taken out again. The bias resistors were then
cut to 1.25 kOhm, 25 times the source, which settles the gates within about 100 ns. The
row reads 2.3 to 4.0 MHz over the corners, and the noise figure rose by about 0.1 dB
(``signoff sim signoff/cosqef.toml startup noise --samples 0``). With 2.5 kOhm the row
read up to 4.8 MHz and with 5 kOhm 5.8 MHz, because the kick then falls on a different
part of the settling. Without input coupling, in a scratch deck of the core schematic at
tt, the negative-gm tail still takes about 0.4 us from the start of a 100 ns ramp to
reach 99 % of its final value, mostly nbias's time constant with M3's gate on it
(about 53 ns); a wake-up from power-down will have to shorten that.

Q DAC without reach at ss with best-case passives
-------------------------------------------------

With the tank's Q lowered to 6, the highest stable loaded Q at slow_cold_best_passives read
20.2 at q = 31 against the specification's 30 (``signoff sim
signoff/cosqef_crossings.toml reach --corner slow_cold_best_passives --samples 0``,
extracted core, 2026-12-24). The crossings judged the reach bench only for the floor, and
the reach row held the five corners alone, where ss meets worst-case resistors. The DAC's
unit follows Vsg(MP0)/RF and spans 2.2 : 1 from ss with best-case passives to ff with
worst-case passives, and the tank's need spans 2.4 : 1 from tank Q 6 in the first case
to tank Q 9 in the second, so the DAC must cover about 5.3 : 1, against the 39 : 8 of
8 base units and 31 more.

The slope stage was tried first, in scratch operating points of the core schematic at the
nine process and rppd corners (tail at q = 9, 27 C, and its 85 C ratio at tt and at ss
with worst-case passives, against the need's 1.690 and 1.830):

===================== ====== ========== ==============
variant               spread 85 C at tt 85 C at ss wcs
===================== ====== ========== ==============
RF 12 um              2.32   1.691      1.751
RF 15 um              2.25   1.655      1.705
as drawn, RF 18.5 um  2.20   1.625      1.660
RF 22 um              2.18   1.598      1.608
RF 26 um              2.18   1.560      1.530
MPB 200 um            2.43   1.723      1.780
MPB 450 um            2.07   1.571      1.586
===================== ====== ========== ==============

The spread comes mostly from the MOS corner through Vsg(MP0), and every change that
narrows it also flattens the tail at 85 C, so the stage was kept and the DAC resized.
Copies of the merged extraction with four base units deleted and MPD and MP0 widened by
the same factor gave, with the reach bench at the same crossing and the stability bench
at slow_hot:

========================== ============ ========================= ==================
unit scale                 q_max_tank6  slow_hot Q and gain       Q step, ff wcs
========================== ============ ========================= ==================
1.48, 32 um units          30.8         20.7, 11.57 dB            39.7 %
1.55, 32 um units          32.7         19.4, 11.01 dB            44.5 %
1.55, 48 um units          34.7         21.6, 11.94 dB            37.9 %
========================== ============ ========================= ==================

At the larger current the 32 um units sit nearer strong inversion and flatten the tail at
85 C, so the units grew to 48 um, which holds their current density. The DAC now has
4 base units and 31 more of 48 um by 0.5 um, the unit is 0.46 mA at tt (MPD 2000 um, MP0
880 um at its former current density), and the switches keep 12 um per unit. A base of 4
keeps the floor with the tank at Q 9 at ff with worst-case passives far under loaded Q 30,
and 35 units at the top code reach loaded Q 30 with the tank at Q 6 at ss with best-case
passives. The Q step grows with the unit, which the row q_step lists. MPD at 1840 um read
32.3 with q_max_tank6 but trimmed typical to loaded Q 27.9 and slow_hot to 20.8 and
11.61 dB, so MPD stays at 2000 um (``signoff sim`` of the reach and stability benches at
the passive crossings, tt, fast_cold and slow_hot, extracted core, 2026-12-24).

Negative-gm pair in narrow fingers
----------------------------------

The top code's tail at tt rose from 10.49 mA to 14.29 mA, which put the pair's drain
strips (two 2.5 um fingers' share each, 0.21 um of Metal1 and 0.28 um of Metal2) at
1.78 mA/um. The pair was first redrawn in 32 fingers of 1.25 um a side. Its row doubled in
length, so the tail's jogs had to move outside it, and its tail track then crossed the
tankn gate line, which left in Metal1 past the row's end. That line first ran through the
tail dummies' ties, which LVS read as tankp shorted to tail. With the tail track placed so
that only the tankn line left that way, above the ties, the extraction read tank_wiring
26.4 mOhm against 25 (``signoff sim signoff/cosqef_core_rc.toml tank_loss``), and the top
code reached loaded Q 29.95 with MPD at 1920 um and 31.9 at 2000 um, because the narrower
fingers give less gm for the current. The pair keeps its 16 fingers
of 2.5 um a side, and the strips are 0.3 um wide in both Metal1 and Metal2, the widest that
the 0.51 um finger pitch spaces, which carries 0.89 mA at 1.49 mA/um. The wiring then read
23.6 mOhm at q = 6 and the top code 37.4.

Slope loop split across two rows
--------------------------------

With MPD at 2000 um the loop no longer fitted one row of 160 um, and the folding split MPD
between two rows and put MP0 in the upper one, so that the y link's drop lay between MPA's
source and part of MPD's. On the resistance extraction the negative-gm tail read 2.57 %
above the schematic's against the row's 2 %. The rows are now fixed by hand, MPB, MPD, MPA
and MPD in the lower one and MPC, MP0 and RF in the upper, so that the link's drop is
common to MPA and MPD, and the row reads 1.35 % (``signoff sim signoff/cosqef_core_rc.toml
bias``). In the new lower row MPB first sat under the Q DAC's switch links, whose Metal4
lines stop above it, and its vss strips were kept from rising to the plane; LVS read its
drain as an open net. Only the lines that reach the loop's rows keep its strips down now.
