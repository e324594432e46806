Design review
=============

The plan was reviewed before design work by reading and hand calculation. The table keeps
each fault found, with its failing case, its severity, the change made, and the test or run
that now covers it. No limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - AC alone cannot tell a stable Q code from an oscillating one; at the fast corner a code
       with Gnet = -2.14 mS reads Q 30.5 and would be chosen
     - blocks the stability rows
     - the trim walks up from q = 0 and accepts a code only while the sign of Re(Vout/Vin) at
       the peak matches that of q = 0; the reach bench uses the same test
     - the sign-test cases in tests/test_trim.py, run on a behavioural stand-in; the
       stability rows in signoff run at fast_cold
   * - R2
     - a DAC top of twice the trimmed tail cannot reach Q 30 with the tank's Q at 6
     - blocks q_reach
     - 9 base units and 31 binary units of 4 times the DAC diode; simulated gm follows the
       current to the power 0.5 to 0.6, so the top code carries about 2.3 times the trimmed
       tail at typical and 2 times at the slow process; the DAC is now 4 base units and 31
       binary units of one unit (Q1, P6)
     - the reach bench (q_max_tank6) at every corner
   * - R3
     - one iref slope for every tail cannot hold gain and Q together, and gm's own fall with
       temperature at fixed current was left out
     - blocks q_loaded and gain
     - iref stays PTAT; a slope stage in cosqef_q_dac gives the negative-gm tail alone a
       steeper slope, set from simulated gm(T)
     - the derivation in temperature_slope.rst; q_loaded and gain at all four temperature corners
   * - R4
     - with Vov = 0.12 V the pair compresses too early, worse at -20 C
     - blocks ip1db
     - pair W = 40 um at 2 mA a side gives Vov of about 0.24 V at 27 C
     - ip1db at slow_cold and fast_cold
   * - R5
     - an input common mode of 0.9 V leaves the input tail no headroom at slow_hot
     - risks gain
     - input gates biased 0.1 V below vdd through rppd resistors
     - the operating-point lines (headroom_*) in the ac bench's log at slow_cold and slow_hot
   * - R6
     - a plain binary frequency search can stop a whole step from 2.44 GHz
     - risks f0
     - the search ends on the nearer of the two bracketing codes
     - the bracketing cases in tests/test_trim.py, nearer code above and below; f0 at
       slow_cold and slow_hot
   * - R7
     - Gear integration damps the tank by more than one Q code
     - risks stability, function and ip1db
     - transient benches use trapezoidal integration and a 4 ps maximum step
     - tests/test_rlc_decay.py, a kicked RLC of Q 30 decaying at w/(2Q) within 2 %
   * - R8
     - the stability bench has no answer when no code grows, and growth near onset is slow
     - risks the stability rows
     - margin_codes is the first growing code (32 if none) less the trimmed code; a code is
       judged over three envelope time constants, or from rates extrapolated from codes
       already judged and confirmed on its own transient
     - the no-growth and slow-decay cases in tests/test_stability.py; stability at slow_hot
   * - R9
     - a linear scan for the first growing code costs 10 to 20 minutes of CI
     - costs time
     - the stability bench bisects over the codes above the trimmed one
     - the spec group's time in the CI log (277 s for every bench at every corner, with the
       ten mismatch samples, in the clean-clone run of 2026-12-22)

Second review
-------------

A second reading of the plan found three more faults. Each held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - the bank's switch nodes were pulled low only while a bit is off, so with f = 8 at
       power-up the MSB's nodes follow the tank towards vdd, the switch never turns on, and
       f0 sits some 150 MHz high while every bench, starting from an operating point, passes
     - blocks f0 after power-up
     - every switch node has a permanent 41 kOhm rppd pull-down in both states
     - the startup bench's own row bank_startup (f0 after a 100 ns supply ramp at f = 8
       against the AC f0) at every corner
   * - S2
     - the binding rows are judged only on the schematic; 0.2 pF more layout capacitance
       than estimated puts the highest f0 at the slow corner below 2410 MHz
     - blocks f0 with the drawn core
     - every binding row is to run on the extracted core inside cosqef at every corner
     - every row of signoff/cosqef.toml and signoff/cosqef_crossings.toml simulates the
       drawn core's extraction (doc/layout.rst)
   * - S3
     - the serial trim word had no field or bit order, so RTL packing {f, q} reads a
       q = 11, f = 8 word as q = 24 and the filter oscillates, while a bench sharing the
       packing passes
     - blocks the trim word
     - the word is q[4:0] then f[3:0], MSB first, sdi sampled on the rising edge of sck, and
       the shadow register loads on the rising edge of sle while sck is idle
     - the logic bench (tb/cosqef_ctrl_tb.sv) loads literal words such as 9'b01011_1000 and
       checks every code; the planted fault ctrl_word_swapped, which unpacks {f, q}, fails it

Review of the remaining work
----------------------------

After the first cut met every row on the schematic, the plan for centring, the drawn core,
the model and the logic was reviewed again. T1 to T5 are hand calculations from the
first cut's corner figures. M1 and M2 come from the first cut's own ac and stability
benches at crossings of the specification's ranges, and M3 to M6 from reading the
netlists and from small test cells.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - the 4-bit bank leaves little room at both ends: ss with worst-case MIM trims at f = 2
       and ff with best-case MIM at f = 14, and the drawn core adds plate capacitance
     - blocks f0 at the fast corners
     - the fixed capacitor is re-centred on the extracted core so that typical trims at
       f = 6 or 7; the ac bench prints the interpolated code (f_code_exact)
     - own rows f_code_range (1 to 14, every corner and crossing) and f_code_typical (6 or
       7 at tt), on the extracted core
   * - T2
     - the extraction is capacitance only, so resistance of the tank paths inside the core
       is unseen, while 0.05 Ohm a side is the reach margin at ss
     - risks q_reach at the slow corners
     - layout/core.py counts the squares and vias of every tank path and their resistance
       from the kit's sheet values stands as an estimate in spice/cosqef.spice
     - the resistance function's test in tests/; q_reach at slow_cold and slow_hot with the
       estimate, and with twice it, recorded in corners.rst
   * - T3
     - the Q DAC's step near the trim is 11 to 14 % of loaded Q, so a re-trim can land
       anywhere in that spread
     - risks gain at slow_cold and Q at slow_hot
     - 13 base units and 31 binary units of one unit; the step met 10 % at the slow
       process only, because the trimmed tail still spreads over the MOS and resistor
       corners, and the row stays listed as out of reach; the DAC is now 4 base units of
       0.46 mA (P6), and the step misses at every process
     - own row q_step (at most 10 % at the trim condition, every corner); f0, Q and gain
       under the ten mismatch samples, recorded in corners.rst
   * - T4
     - loaded Q peaks near 27 C at 1.26 V, a condition no corner looks at
     - risks q_loaded's upper limit
     - each process at 1.26 V and 27 C joins the crossings; the trim's Q target stays 30
     - the corners typical_high, slow_high and fast_high of signoff/cosqef_crossings.toml
   * - T5
     - one tank loss per corner in the model reads 0.6 to 0.9 dB high where the trim sits
       at an end of the bank
     - risks the model rows
     - the model takes the tank's conductance and capacitance at every f code, Gneg and
       its capacitance at every q code, and the slope of the spiral's conductance with
       frequency
     - the model bench at every corner, with the rows model_icarus, model_verilator and
       model_f0 (gain error at most 0.071 dB, f0 error at most 0.145 MHz in the
       clean-clone CI run of 2026-12-24); P1dB against the p1db bench at typical in records.rst
   * - M1
     - the slope stage's remainder was a small difference of two currents, so the rppd
       corner moved the tail's temperature ratio; ss with best-case passives at 1.14 V
       and -20 C trimmed at q = 21 and read loaded Q 15.5 and 8.6 dB
     - blocks q_loaded and gain at a crossing
     - the tail is now a product of currents from a weak-inversion loop, so the resistor
       only scales it and the trim absorbs that
     - the crossing rows of signoff/cosqef_crossings.toml; the ratios per MOS and resistor
       corner in temperature_slope.rst
   * - M2
     - the stability bench stopped on a code whose ring fell to the floor within three
       e-folds
     - blocks the stability row where Q is low
     - a ring that falls more than two e-folds from the kick to the floor is judged as
       decaying, with its fitted rate
     - test_heavily_damped_codes_decay in tests/test_stability.py
   * - M3
     - the leaf schematics were written by a script, so an edit in xschem would be lost
     - maintainability
     - the schematics are the edited sources and the script is gone
     - the repository
   * - M4
     - the inductor's substrate network was tied to node 0, not to a port
     - risks use in a chip
     - cosqef_inductor has a substrate port, tied to vss in cosqef
     - test_substrate_has_its_own_port in tests/test_inductor.py
   * - M5
     - a configuration of kind models simulates a drawn cell's extraction but runs no DRC
       or LVS on it
     - risks every extracted row
     - signoff/cosqef_core.toml, of kind analog, judges the same GDS in the same CI run
     - signoff run on signoff/cosqef_core.toml in CI, with its planted layout fault
   * - M6
     - Verilator does not fire on a reset that is low from time zero
     - risks the function rows
     - benches start rst_n high and pulse it low
     - the tone bench, which stops unless the code pins read q 0 f 8 after the pulse, and
       the logic bench's reset test in Icarus and in Verilator (tb/cosqef_ctrl_reset_tb.sv)

Review of the built design
--------------------------

With every part built, the design was read again and run on a resistance-and-capacitance
extraction of the same core, through the kit's antenna and density decks, and with its
extraction merged finger by finger. L1 to L4 came from those runs of the landed core, and
Q1 from its corner table and reach bench.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - the core's DC paths were 0.6 um lines that the capacitance-only extraction treats as
       ideal; on a resistance extraction at tt (f = 7, q = 5) vss rose 85 mV inside the core
       and both tails lost 27 to 28 % of their current, at 7.8 and 17 mA/um in the links
     - blocks q_loaded, gain and q_reach on silicon; electromigration
     - every DC path is drawn for its current at tt with q = 31 (at most 1.5 mA/um and
       0.3 mA per cut): a Metal5 vss plane that every DAC unit's sources rise to, with
       three vss pins on its bottom edge, a Metal3 to Metal5 strap for the negative-gm
       tail, tracks and links sized from their units' current, and the slope stage's
       diode and mirrors grounded at the input tail over their own line
     - the strap and via table that ``make layout`` prints and fails on; the own rows
       tail_input, tail_negative_gm and vss_rise of signoff/cosqef_core_rc.toml at tt
   * - L2
     - the Q DAC's LSB unit sat at an array corner, where the rails sagged most
     - risks the Q step and monotonicity
     - both odd units (the LSB and the base's odd unit) sit in the middle column of the
       two inner rows, and every unit's sources rise straight to the vss plane
     - the centroid table that ``make layout`` prints; model_dac_step_min at every corner
   * - L3
     - the finger merge joined separate PCells (13 base units became one device of
       ng = 104) and kept Magic's lumped node area on the pairs' dummies (141 um^2 on the
       input pair's common node against 93 um^2 drawn)
     - risks the extracted rows by a few MHz
     - the layout scripts list their PCells and the merge keeps each at its own ng; the
       dummies carry their drawn diffusion; layout.rst states the kit's cfrw = 2e-16/ng
     - tests/test_merge_fingers.py, with two PCells of one size on the same nets; the
       merge's own check of every node's diffusion against the drawn
   * - L4
     - no fill exclusion was drawn, and neither density nor antennas were run on the core,
       so chip fill could land under the tank rails, the pairs and the bank unextracted
     - risks f0 and the tank balance after chip fill
     - the kit's nofill purposes from Activ to TopMetal2 over the bank, the rails and both
       pairs, in a GDS of their own for the chip to merge before fill, because Magic drops
       the wiring capacitance under them; the antenna deck run on the core
     - ``make antenna`` in CI; the fill and density rows in signoff/pending
   * - Q1
     - the Q DAC's range was spent before the trim: the tail spanned 13 to 44 units and ff
       with worst-case passives trimmed at q = 0, so no code was left to lower Q where the
       spiral is better than modelled, and loaded Q at q = 0 read 17.7 at tt against the
       stretch row's 15
     - leaves no code in hand; misses the stretch row
     - the tail the tank needs measured over the corners, the passive crossings and the
       tank's Q from 6 to 9 (``make tail-need``, 2.46 : 1); the DAC's base and unit placed
       in the order of priority of the own rows, now 4 units of 0.46 mA (P6); the unit's
       scale still follows the MOS and rppd corners (2.2 : 1, design failures)
     - own rows q_reach_spare, q_code_range (corners, crossings and mismatch samples) and
       q_floor_tank9; the stretch row q_range_low; q_step in signoff/pending

Review of the redrawn core
--------------------------

The core drawn for its DC currents was then run at 2.44 GHz on its
resistance-and-capacitance extraction, under 40 mismatch draws of its operating point and
over supply and temperature at fixed trims, and CI was timed on a clean clone. R1, C1, Q2
and Q3 came from those runs, and P1 to P5 from a reading of the plan for the tank's plate
paths and the Q trim before they were built.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - the tank's own wiring took loaded Q from 32.8 to 28.0 at tt (f = 7, q = 6), where the
       stand-in of the capacitance-only sign-off took it only to 29.1; the tank_loss bench
       read 41.1 mOhm a side at f = 15, most of it in the TopMetal1 band that carried each
       fixed capacitor's top plate across the axis, far from the spiral's feeds
     - risks q_loaded, gain and q_reach on silicon; sign-off optimistic
     - the bank is mirrored so that its fixed capacitors sit at the feeds; each top plate
       takes TopVia2 from its own rail over its whole area and each bottom plate crosses
       the axis on Metal3 to Metal5; the bank's bottom plates are doubled in Metal3 and
       Metal4; rwindp and rwindn hold 25 mOhm a side for the core's wiring at +3800 ppm/K
     - the own row tank_wiring of signoff/cosqef_core_rc.toml at tt, f = 15 (22.9 mOhm a
       side in the clean-clone CI run of 2026-12-24); the known answers in
       tests/test_core_tank_loss.py
   * - C1
     - ``make`` ran its nine typical benches one after another at two cores each, about
       10 minutes on 8 cores, and ``.ci/run``'s pip install fails where the system's
       Python is externally managed
     - user friendliness; CI headroom
     - ``make`` hands every typical bench to one ``signoff sim`` call on every core and
       prints its wall time; ``.ci/run`` prints its CPU time and installs pytest and NumPy
       from Debian's packages where pip is refused
     - ``make`` on a clean clone, with its printed wall time (a benchmark, not a timed test)
   * - Q2
     - the Q DAC's reference was drawn from devices too small to match: the negative-gm
       tail's sigma/mean was 8.9 % at tt under mismatch, about 1.9 codes, and the input
       tail's 3.2 %
     - spends about 11 of the 32 Q codes on mismatch
     - the nbias diode and its copies MA and MC are one 16 um by 2 um finger each at 50 uA,
       every nbias mirror shares their length and finger width, and the DAC diode is one
       unit at the array's centroid; the negative-gm tail reads 1.90 % at tt and the
       input tail 0.58 % on the extracted core (clean-clone CI run of 2026-12-24)
     - own rows tail_negative_gm_mismatch and tail_input_mismatch over
       30 samples at tt, with slow_cold printed
   * - Q3
     - after the trim the supply moves loaded Q as much as temperature does; the
       negative-gm tail moves -5.5 % and +5.3 % at the supply ends at tt
     - thins Q and gain at slow_hot
     - open: a reference that does not hang from vdd and DAC units whose output does not
       follow the tail node, or the master-slave Q loop that tracks supply and temperature
     - the supply ratios of the slope stage in temperature_slope.rst
   * - P1
     - a drive into one tank node with the other at AC ground puts both halves' plate paths
       in series against the capacitance of both, so the figure reads about 1.5 times the
       stand-in and hides which half is lossy
     - bench reads wrong
     - the bench drives +1 A into tankp and -1 A into tankn and reads the loop's series
       resistance divided by two
     - tests/test_core_tank_loss.py: 25 mOhm on each side reads 25 within 2 %, 50 mOhm on
       one side reads 25
   * - P2
     - a reference copy with its resistors set to 0 Ohm keeps 1 mOhm each, and shorting the
       DC rails as well moves the tails by up to 2 %
     - bench reads wrong
     - the reference copy merges the nodes across the wire resistors of the tank and bank
       nets only, and the bench stops unless both copies' tails agree within 0.1 %
     - tests/test_core_tank_loss.py; the tails printed by the tank_loss bench
   * - P3
     - a stand-in equal to the limit at f = 7 and 27 C is no upper bound, because bit 3's
       plates are on where the fast corners trim and the metal rises about 20 % at 85 C
     - sign-off optimistic
     - the row is judged at f = 15, and rwindp and rwindn carry TopMetal2's temperature
       coefficient
     - the row tank_wiring; spice/cosqef.spice
   * - P4
     - a floor row with the tank at Q 9 only at the fast corners cannot bind where the
       better spiral fails, at ff with worst-case passives
     - row misses its case
     - q_floor_tank9 is also judged at both crossings of ff with worst-case passives, with
       the reach bench run there at the trim condition
     - q_floor_tank9 in signoff/cosqef_crossings.toml
   * - P5
     - q codes up to 29 contradict a stability margin of 4, the reach's 0.3 mS of spare was
       judged by nothing, and five binary bits cannot hold q_range_low, the floor and the
       spare together with a 10 % step
     - rows contradict each other
     - q_code_range is 2 to 28, the own row q_reach_spare asks for q_max_tank6 of at least
       34.8 at ss, and the DAC's base and unit follow a stated order of priority, with
       q_step last
     - q_code_range, q_reach_spare and stability_margin at every corner and crossing
   * - P6
     - the reach was judged only where ss meets worst-case resistors; at ss with best-case
       passives the top code reached loaded Q 20.2
     - misses the specification's reach
     - 4 base units, 0.46 mA units
     - q_reach at the four passive crossings
