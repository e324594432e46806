Core layout
===========

The core (cell ``cosqef_core``) is drawn by ``layout/core.py`` from the kit's SG13_dev
PCells. It places the Q DAC and slope stage drawn by ``layout/dac.py``, both pairs drawn by
``layout/pairs.py`` and the capacitor bank, a subcell from ``layout/bank.py``, and draws the
rails, straps, pins and fill exclusion between them. You build it with ``make layout``,
which writes ``build/gds/cosqef_core.gds`` and prints the core's area and its tank paths.
``make plot`` draws ``doc/cosqef_core_layout.png`` from that GDS.

.. image:: cosqef_core_layout.png

The core is 194.0 um by 342.1 um (0.0664 mm^2) and is symmetric about its vertical axis
at x = 0, except for the two fixed capacitors, which are point-symmetric about the bank's
centre, and the Q DAC's switch rows. From the top down it contains the capacitor bank
(from y = 224 um up, mirrored so that its fixed capacitors meet the spiral's feeds at the
top edge and its switches face the pairs), the negative-gm pair, the strap that carries
its tail, the input pair with its bias resistors, the input tail in three rows, the Q
DAC's unit array with its switches on the left, the reference row, and the PMOS loop of
the slope stage along the bottom edge. The core grew from 214.3 um to 298.2 um when the
reference was sized for matching, because the input tail mirrors the nbias diode at its
2 um length and takes 3360 um^2 of gate, and to 342.1 um when the Q DAC was resized for
reach, because its units grew to 48 um in 6 um fingers and the slope loop takes two rows.
tankp and tankn
run down the axis on 8 um wide TopMetal2 rails, 5 um apart, from the bank's lower edge to
via farms over both pairs.

Both pairs are common-centroid (ABBA units on one active) with a dummy finger at each
end. The DAC's base and binary units and the DAC diode MD, one unit of the same size,
form four rows of nine in which every unit has a partner point-symmetric about the array's
centre, with a ring of dummy units around them. The two odd units, MD and the LSB, are each
other's partners in the middle column of the two inner rows, MD in the lower one, whose
channel the loop's current reaches first, and the other units spread evenly along the columns. The two inner rows sit back to back about a substrate
tie, which keeps every unit within the kit's 20 um latch-up distance of one.
``make layout`` prints each net's centroid offset from the array's centre:

=======  =====  =======  =======
net      units  dx (um)  dy (um)
=======  =====  =======  =======
base     4      -0.15    0.00
MD       1      0.07     -4.50
bit0     1      -0.37    4.50
bit1     2      -0.15    0.00
bit2     4      -0.15    0.00
bit3     8      -0.15    0.00
bit4     16     -0.15    0.00
=======  =====  =======  =======

The common -0.15 um is the quarter strip pitch by which the rows of each pair are shifted,
so that their drain strips pass each other in the shared channel.

The device sizes and counts of the slope stage and the Q DAC are the tables at the top of
``dac.py`` and follow ``xschem/cosqef_q_dac.sch``; a change there is a table edit.

DC paths
--------

Every DC path is drawn for its current at no more than 1.5 mA per um of metal width and
0.3 mA per via cut, against 2 mA/um for Metal2 to Metal5 and 0.4 mA per Via1 to Via4 cut
in the kit's technology LEF. The currents are typed into ``devices.py`` from an operating
point of the schematic core at tt (1.2 V, 27 C) with both tank nodes at vdd and 50 uA into
iref: the input tail carries 5.44 mA at every code, the negative-gm tail 14.29 mA at
q = 31, the largest it can be set to, and one DAC unit 0.46 mA at q = 0, where the tail
node sits highest. A track's current is its units' count times that unit current.
``make layout`` prints every strap with its width, current and density, and every via
array with its cuts and current per cut, and exits non-zero when any is over.

* vss. A Metal5 plane covers the DAC array, the reference row and the bottom edge, cut
  into strips under 30 um wide that join along the bottom edge, where three vss pins are
  labelled. Every DAC unit's source strips rise to it straight from the active (3528 cuts
  on each of Via2 to Via4 for 16.6 mA). The input tail's three rows rise to the plane from
  their sources (144 Via3 and 144 Via4 cuts for 5.44 mA).
* The negative-gm tail. Its track over the pair is doubled in Metal4 and leaves at both
  ends, beyond the rails, down to a strap of Metal3, Metal4 and Metal5 (3.2 um each) in the
  gap between the pairs. The strap runs to a Metal5 column over the DAC switches, no wider
  than their tail tracks, which reaches each switch row's tail track through via plates
  between the code lines. The switches have 6 um fingers, so that each row's source tracks
  stay under its gate line.
* The Q DAC's tracks and links. The base and bit tracks in the array's two channels, the
  switch rows' tracks and the Metal4 links between them are each sized from the current
  they carry to the switches, so bit 4's link is 6.2 um and bit 0's 0.9 um.
* The input pair's common node runs to both tail halves on a 2 um Metal3 track, and the
  pairs' tank tracks are doubled in Metal4 between the two rails' via farms.
* The reference diodes. M1, the nbias diode, sits between MA and MC, its single-finger
  copies in the slope stage, in the reference row under the array, with the cascodes'
  halves either side, and the three take their ground from the input tail's vss track over
  their own line, so that nbias is referred to the tail's sources. MD, the ndac diode, is a
  unit at the array's centroid with its source on the vss plane.
* The slope loop runs in two rows, each device in an n-well tied to its sources, with the
  x and z links at their right ends. The lower row holds MPB, MPD, MPA and MPD from left to
  right, the upper one MPC, MP0 and RF. MPB's gates then tap x beyond MPA's drain, and
  MPD's gates tap z on the link below MPC's row, where no drain current flows, because a
  millivolt between a loop device's drain and its partner's gate moves the tail by about
  3 %. MPD is split either side of MPA on a 2.4 um y track, so the y link's drop from MP0
  is common to MPA and MPD. The loop's strips rise to the vss plane everywhere except under
  the Metal4 lines that reach its rows.
* vdd carries the slope stage's and the gate bias's 0.72 mA and leaves on two pins.

The finger strips inside the rows are counted too. The negative-gm pair has 16 fingers of
2.5 um a side with strips 0.3 um wide in Metal1 and in Metal2, the widest that its 0.51 um
finger pitch spaces, so that a drain strip carries 0.89 mA at 1.49 mA/um. The input tail's
strips carry 0.10 mA.

Operating point on the resistance extraction
--------------------------------------------

The corners are simulated on a capacitance-only extraction, which treats every rail as
ideal, so ``signoff/cosqef_core_rc.toml`` judges the core's operating point once on Magic's
resistance-and-capacitance extraction of the same GDS. Its bench (``benches/core_bias.py``)
holds both tank nodes at vdd, sinks 50 uA PTAT into iref, sets f = 7 and q = 7, and compares
each tail's current with the schematic's at the same corner. It also finds the highest piece
of vss inside the core.

================  ==============  ===========  ============  ==========
row               limit           schematic    extraction    figure
================  ==============  ===========  ============  ==========
tail_input        within 2 %      5.4274 mA    5.4419 mA     +0.27 %
tail_negative_gm  within 2 %      4.9533 mA    5.0200 mA     +1.35 %
vss_rise          under 5 mV                                 3.27 mV
================  ==============  ===========  ============  ==========

The figures are at tt from ``signoff run signoff/cosqef_core_rc.toml`` in ``.ci/run`` on a
clean clone (2026-12-24, SIGNOFF PASS). On the core as first drawn, with 0.6 um links and
one vss pin, the same rows read -27.2 %, -28.5 % and 85.3 mV.

The negative-gm tail's share comes mostly from the slope loop, which turns a millivolt
between its nodes into about 3 % of tail. The loop's row therefore places each gate tap
where no drain current flows (DC paths above). Drawn first with MPB's gates on the x line
between MPA's drain and the x link, the row read +2.6 %, and with MPD split between two rows and MP0
above them, +2.57 %. On the extraction nbias stands 2 to 5 mV above the schematic's, with
the sinks' drains, and the rest of the 1.35 % was not traced further.

Ports
-----

Coordinates are in um, with the axis at x = 0 and the bottom edge at y = 0, as printed by
``make layout``. Every port is a text label on the metal's purpose 25 in the top cell.

======================  =============  ===========================================
port                    layer          place
======================  =============  ===========================================
tankp, tankn            TopMetal2      top edge over the fixed capacitors at (-22.50, 341.10), (22.50, 341.10)
inp, inn                Metal2         bias resistors' pads at (-10.65, 205.20), (10.65, 205.20)
vss                     Metal5         bottom edge at x = -31.44, 7.80, 47.04
vdd                     Metal4         bottom edge at x = -62.79, 50.64
nbias, iref             Metal4         bottom edge at x = 51.54, 52.44
q0 to q4                Metal4         bottom edge at x = -79.83, -78.30, -75.24, -64.49, -73.20
f0, f1                  Metal3         left edge at y = 224.20, 223.40
f2, f3                  Metal3         right edge at y = 223.40, 224.20
======================  =============  ===========================================

The three vss pins are one net inside the core, joined along the plane's bottom edge, and
the two vdd pins are joined by the slope stage's vdd track. Tie every pin of each to the
chip's rail.

Tank paths
----------

The fixed capacitors carry two thirds of the tank's capacitance, so they sit at the bank's
top edge, under the spiral's feeds. The one under tankp's rail has its top plate on tankp
and the one under tankn's rail its top plate on tankn, and each top plate takes TopVia2
from its own rail over its whole area. Each bottom plate is a Metal3, Metal4 and Metal5
plate that crosses the axis, under the other capacitor's row, to a TopMetal1 landing under
the other rail, so the crossing is 1.8 um long and as wide as the capacitor. The two
capacitors (39.0 um by 28.0 um) are point-symmetric about the bank's centre, and each plate
stays under the kit's 30 um slit width. The via fields over them are cut into columns 8 um
apart, because Magic's resistance extraction joins an unbroken via field into one node.
The bank's unit plates from bit 1 up are doubled in Metal3 and Metal4 from the units to
their switches' spines. The LSB keeps Metal5 alone, because the doubling's plate
capacitance weakened its step against bit 1's.

``signoff/cosqef_core_rc.toml`` judges the wiring at 2.44 GHz with ``benches/core_tank_loss.py``
on the resistance-and-capacitance extraction. The bench holds the tank at vdd through
chokes, drives +1 A into tankp and -1 A into tankn, and takes the loss conductance as the
real part of 1 / (v(tankp) - v(tankn)) on the extraction less that on a copy whose tank and
bank nets have their wire resistors merged away. It prints that conductance as a series
resistance per side, Re(Y) / (omega C)^2 / 2.

=========  ==============  ===================  ===================
code       limit           core drawn for DC    core as drawn now
=========  ==============  ===================  ===================
f = 15     at most 25      41.1 mOhm (431 uS)   22.9 mOhm (239 uS)
f = 7      printed         41.7 mOhm (349 uS)   18.1 mOhm (152 uS)
=========  ==============  ===================  ===================

The figures are at tt (the tank_loss bench of ``signoff run signoff/cosqef_core_rc.toml``
in ``.ci/run`` on a clean clone, 2026-12-24), with q = 7, the typical trim, and with q = 6
for the core drawn for DC. With the negative-gm pair drawn in 1.25 um fingers, in a row
twice as long, the figure at f = 15 read 26.4 mOhm (design failures). Magic's extraction is not exactly repeatable, and
four extractions of one GDS read within 0.3 mOhm of each other. At tt with f = 7 and
q = 6 the whole filter reads loaded Q 30.7 and 14.60 dB on the resistance-and-capacitance
extraction (fingers unmerged, spiral feeds alone outside the core), against 31.0 and
14.81 dB on the capacitance-only sign-off netlist with its 25 mOhm stand-in (throwaway
AC decks on the same header). Before the redraw the same comparison read 28.0 and 29.1.
The spice/cosqef.spice stand-in, rwindp and rwindn, holds 0.05 Ohm for the spiral's
feeds and 0.025 Ohm for the core's wiring, the row's limit, with TopMetal2's +3800 ppm/K
from the SG13G2 Process Specification Rev. 1.2 (section 2.13), because Magic's figures are
at 27 C.

``make layout`` also prints a hand estimate of each tank path from its squares and vias,
priced with the typical sheet and via resistances of the same specification (sections
2.13 and 2.14). The table is one half of the tank (tankp); the other half mirrors it, and
``bank.py`` counts the bank's paths. The estimate is a guide while drawing; the bench above
judges the wiring.

=======================================  =======================================  ========================================  ======
path                                     squares                                  vias                                      mOhm
=======================================  =======================================  ========================================  ======
bank edge to input pair                  TopMetal2 2.48, Metal3 0.71              Via3 28, Via4 280, TopVia1 70, TopVia2 12  567
bank edge to negative-gm pair            TopMetal2 0.85, Metal3 0.46              Via3 70, Via4 70, TopVia1 63, TopVia2 12   434
tankp to CL top plate                    TopMetal2 0.25                           TopVia2 183                               9
CR bottom plate to tankp                 Metal3 to Metal5 0.52, TopMetal2 0.75    TopVia1 1496, TopVia2 185                 31
tankp to CP0 top plates                  TopMetal2 1.22                           TopVia2 25                                57
tankp to CP1 top plates                  TopMetal2 1.22                           TopVia2 50                                35
tankp to CP2 top plates                  TopMetal2 1.47                           TopVia2 100                               27
tankp to CP3 top plates                  TopMetal2 1.85                           TopVia2 200                               26
CP0 bottom plates to switch              Metal5 7.36, Metal3 to Metal5 2.17       Via4 290, Via3 290, Via2 56, Via1 56      1095
CP1 bottom plates to switch              Metal3 to Metal5 2.32                    Via4 435, Via3 435, Via2 105, Via1 105    281
CP2 bottom plates to switch              Metal3 to Metal5 2.46                    Via4 667, Via3 667, Via2 210, Via1 210    185
CP3 bottom plates to switch              Metal3 to Metal5 1.12                    Via4 1653, Via3 1653, Via2 420, Via1 420  87
=======================================  =======================================  ========================================  ======

The paths to the pairs are in series with the pairs' drains, where half an ohm moves
neither pair's conductance by more than 0.4 %. They are set by the Via3 cuts of each farm on
its pair's Metal3 track, and on the negative-gm pair by the Via4 cuts of the farm's Metal4,
which covers only the tank track's band beside the tail's Metal4. The cuts that join each
track to its Metal4 doubling are not counted. The unit test ``tests/test_core_paths.py``
checks the pricing.

Simulated netlist
-----------------

``make core-extracted`` has ``signoff extract`` write Magic's flat netlist of the drawn
core (from ``layout/extract.toml``, which names the cell and nothing else) and then runs
``layout/merge_fingers.py`` on it. Magic writes every drawn finger as a device of its own,
1054 in all, and its netlist does not say which PCell a finger came from. ``make layout``
therefore also writes ``build/gds/cosqef_core.devices``, one line for each of the 126 MOS PCells that ``dac.py``, ``pairs.py`` and ``bank.py`` place, with its kind, w, l, ng, drain,
gate and source nets and its drawn source and drain areas and perimeters. A strip of diffusion
that two PCells share is counted half to each, as Magic counts it.

The script merges the fingers of each PCell into one device with the PCell's ng and the
summed w, as, ad, ps and pd, as the kit's MOS wrapper expects of an extractor. Fingers of
PCells with the same model, length, finger width, gate and channel nets are in parallel and
cannot be told apart in the flat netlist, so they are pooled and shared out among those
PCells by their ng. The 4 base units of the Q DAC, for example, become 4 devices of ng = 8, as in ``xschem/cosqef_q_dac.sch``. Net names of the layout scripts are mapped onto
the extraction's, in which a net inside a block carries the block's instance name
(``base`` becomes ``xdac_base``). Dummies whose four terminals are on one net are dropped,
as LVS does. Every parasitic capacitor, MIM capacitor and resistor line is copied unchanged.
The result, ``build/cosqef_core_merged.spice``, holds 94 MOS devices (126 PCells less 32 tied dummies) and is the ``extracted`` netlist of the core in all three configurations.
signoff's pex check matches it against the schematic and against Magic's capacitance.

The script stops with an error on a finger that fits no PCell, a PCell that gets more or
fewer fingers than its ng, a net that maps onto no extracted net or onto several, and a
device list that is garbled or lacks its closing count line. It also stops when a node's
diffusion area or perimeter in the merged netlist differs from the drawn by more than 1 %.

Merging to the PCell's ng is what the kit's models were calibrated for. The kit's model
library (SG13G2_dev, Model Parameters, Low Voltage MOS Transistors) sets the outer fringe
capacitance as cfrw = 2e-16/ng for the nmos (1e-16/ng for the pmos), so a device written as
ng fingers of ng = 1 carries ng times the fringe of the same device written with ng
fingers. A 32 um, 8-finger nmos at 0.5 V on its gate and 0.6 V on its drain reads 118 fF at
its gate and 45 fF at its drain at 2.44 GHz as one 8-finger device, and 129 fF and 51 fF
as eight 1-finger devices with the same total junction areas (ngspice AC on the kit's
typical models, a throwaway deck). Merging further than one PCell, as the first version of
the script did (the base units became one device of ng = 104), removes fringe that the
drawn PCells have.

The pairs' end dummies are kept, because their terminals are on the pair's common net
(``xgm_common``, ``tail``) and their bulk on vss. On such a device Magic writes the node's
whole Metal1 area and perimeter as the junction of one terminal and 0 for the other, for
example 214.0 um^2 and 2066 um on ``xgm_common`` (``make core-extracted``, 2026-12-24). The script gives each of these dummies its
drawn diffusion from the device list instead. The metal's capacitance to the substrate is
already among the extraction's capacitors, so it is not counted a second time as junction.

On the 29 nodes with diffusion the merged netlist and the drawn agree within 0.01 %
(``make core-extracted``, 2026-12-24). On the core as first drawn, typical trimmed at
f = 7 (7.08) with f0 at 2441.6 MHz and loaded Q at 29.6 on this netlist, against 7.27,
2445.5 MHz and 29.96 on the netlist merged across PCells (``signoff sim
signoff/cosqef.toml ac --corner tt --samples 0``, extracted core, 2026-12-23).

The bank was re-centred for the redrawn plate paths, with the fixed capacitors at 39.0 um
by 28.0 um and the unit at 10.2 um. With the resized Q DAC, typical trims at f = 7 (6.83),
the slow corners at 1 (1.34) and the fast at 14 (13.73), and no step to a neighbouring code
is over 21 MHz (the ac bench of ``signoff run signoff/cosqef.toml`` in ``.ci/run``,
extracted core, 2026-12-24; the crossings are in doc/corners.rst).

On the per-finger netlist one ac run at typical took 46 s, a stability run 10 to 12
minutes and a p1db run over 30 minutes; on the merged netlist they take 7 s to 8 s, 45 s
and 100 s (``signoff sim ... --corner tt --samples 0``, one ngspice thread each,
2026-12-23).

Sign-off
--------

``signoff run signoff/cosqef_core.toml`` runs DRC, LVS against ``build/cosqef_core.spice``
(made by ``make core-netlist`` from ``spice/cosqef_core.spice`` and the four leaf netlists),
capacitance extraction and the row tank_balance on the extracted core. The row compares
the capacitance of tankp and tankn, each alone at 2.44 GHz, and reads 0.02 % to 0.05 % at the five corners (merged extraction, ``signoff run
signoff/cosqef_core.toml`` in ``.ci/run`` on 2026-12-24, SIGNOFF PASS). The planted fault
``negative_gm_uncrossed`` wires the negative-gm pair's gates to its own drains and is
caught by LVS.

Antenna and density
-------------------

signoff's drawn checks leave antennas out, so ``make antenna`` runs the kit's KLayout
antenna deck on ``build/gds/cosqef_core.gds`` on one thread and prints the number of
violations. It fails on any violation and on a report that is missing, names another cell
or cannot be read, because KLayout exits 0 even when a deck stops. ``make test`` runs it.
The core has no antenna violation over the deck's 31 rules (``make antenna`` in
``.ci/run``, 2026-12-24).
A throwaway cell with a 100 um Metal1 plate on one 0.13 um gate gave 7 violations through
the same script.

The kit's rules for the space beside wide metal (M1.e, M1.f, Mn.e, Mn.f on Metal2 to Metal5,
and TM2.bR) ask for more space beside a line wider than a given width over a parallel run
longer than a given length, for example 0.24 um beside a Metal3 line wider than 0.39 um over
more than 1.0 um. The kit's KLayout deck, which signoff's drc runs, reports such a space
where the other line is narrower, but not between two wide lines: in a throwaway cell run
through the kit's full deck, two 0.40 um Metal3 lines 0.22 um apart over 5 um gave no M3.e,
while a 0.40 um line beside a 0.30 um line did. ``make wide-space`` (``layout/wide_space.py``)
reads the rules' values from the kit's rule table and finds both cases on the drawn core, on
one thread; ``make test`` runs it, and the gap stands in ``signoff/pending`` as a tool row.
The core has no space too narrow over the 11 rules (``make test`` in ``.ci/run``,
2026-12-24). The reference row's tracks are all wider than 0.39 um, so they lie 0.24 um
apart.

``make density`` runs the kit's density deck once and prints each layer's density against
its limits. The core is a block that is filled at chip level, so its own figures miss:

===========  ========  ============
layer        density   limits
===========  ========  ============
Activ        19.16 %   35 % to 55 %
GatPoly      11.51 %   at least 15 %
Metal1       6.29 %    35 % to 60 %
Metal2       4.63 %    35 % to 60 %
Metal3       23.52 %   35 % to 60 %
Metal4       19.58 %   35 % to 60 %
Metal5       53.02 %   35 % to 60 %
TopMetal1    12.09 %   25 % to 70 %
TopMetal2    19.58 %   25 % to 70 %
===========  ========  ============

These come from ``make density`` on 2026-12-24. The misses are listed in
``signoff/pending``. The kit's fill scripts leave out each layer's nofill purpose (23),
for example Metal3 on 30/23, and TRANS (26/0) on every layer, and NoMetFiller (160/0) on
Metal1 to TopMetal2.

``core.py`` draws the kit's fill exclusion, each layer's nofill purpose from Activ to
TopMetal2, over the bank, the tank rails from the input pair to the bank, the input pair and
the negative-gm pair with its tail's ends, so that chip-level fill lands nowhere the
extraction has not seen. It writes the exclusion into a GDS of its own,
``build/gds/cosqef_core_nofill.gds`` (cell ``cosqef_core_nofill``, at the core's origin),
which you merge with the core before you run the chip's fill. The core's own GDS leaves it
out, because Magic, which extracts the core for sign-off, drops the wiring capacitance under
a nofill shape (tankp's fell from 237 fF to 62 fF, and every corner trimmed two frequency
codes higher) and reads the Activ purpose as diffusion, which breaks LVS. This stays open in
``signoff/pending``.
