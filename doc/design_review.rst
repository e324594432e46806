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
       tail at typical and 2 times at the slow process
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
     - not built yet; listed as extracted_rows in signoff/pending
   * - S3
     - the serial trim word had no field or bit order, so RTL packing {f, q} reads a
       q = 11, f = 8 word as q = 24 and the filter oscillates, while a bench sharing the
       packing passes
     - blocks the trim word
     - the word is q[4:0] then f[3:0], MSB first, sdi sampled on the rising edge of sck, and
       the shadow register loads on the rising edge of sle while sck is idle
     - not built yet; the control logic's bench must check it with asymmetric literal bit
       strings (listed under logic in signoff/pending)
