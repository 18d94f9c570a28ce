Design review
=============

The plan was reviewed before design work by reviewers with no part in it, who
worked failing cases through it by hand. A second review of the plan and the
specification followed. Each finding is listed with the failing case, its
severity, the fix and the test or run that covers it here, with its status after
the runs named in the README.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - DR-1
     - With a constant bias, gm of M6 and M7 moves enough over temperature to
       shift the notch by +10 to +24 % at ss_cold and -5 to -12 % at ff_hot.
     - high
     - The bias blends a constant IREF share with a constant-gm share, half
       each at every output for now.
     - tune rows at every corner. Open: with the half-and-half blend the
       inductance at 1089 MHz at ff_hot is 0.57 of tt, and 0.73 of tt with an
       all-IREF gyrator, so the ff_hot notch lies 20 % or more above tt. At ss_cold
       the stack is short and no notch is found.
   * - DR-2
     - At ss_cold n3 leaves too little room for M9 and M10.
     - high
     - M6 and M7 are LVT, M6 has its body on its source.
     - ``make headroom`` and the stretch row headroom_margin. Open: M9 is
       61 mV into triode at tt and 200 mV at ss_cold. Sizes that clear the
       stack at ss_cold were found on copies, but they made the loss
       uncorrectable, and n3 of 1.30 V is out of reach there with LVT devices.
   * - DR-3
     - M7 compresses well before -32 dBm.
     - high
     - LVT M7 degenerated with res_high_po, I6 about 1 mA.
     - linearity row, met at tt (-29.0 dBm). The two-tone run shows the
       same effect as a detuned notch (see the second review, case 3).
   * - DR-4
     - The rejection budget omitted (1 + c_1/c_n) and added its terms wrongly.
     - high
     - Budget of Z/50 for the residual, c_L from n3 to n1.
     - rejection rows. Met at tt (43.0 dB), open at the other corners and in
       mismatch.
   * - DR-5
     - A notch outside the sweep was read as the sweep's last point.
     - medium
     - A centre is an interior minimum 10 dB below the gain 20 MHz to each side.
     - unit tests with a notch outside the sweep and one too shallow; pass.
   * - DR-6
     - QCODE moves the notch, so one pass of the trim leaves it off centre.
     - medium
     - The search re-centres FCODE and rescans QCODE until both settle.
     - unit test on a plant whose notch moves with QCODE; passes.
   * - DR-7
     - The ramp bench passed a quiet but dead or growing loop.
     - medium
     - osc_mv is printed only when the loop is back at its operating point and
       the output swing is not growing; a startup row holds the bias generator.
     - stability and startup rows. startup is met at every corner. stability
       is met at tt and ff_hot and open at ss_cold, where the swing still grows.
   * - DR-8
     - Noise at n1 is weighted by the magnification of the branch.
     - medium
     - Gm of 24 mS, degenerated M5, decoupled Vbias3.
     - noise row, met at tt (12.8 dB); the trim bench prints the three largest
       contributors.
   * - DR-9
     - A coarse transient step shifts the notch.
     - medium
     - tmax 3 ps and reltol 1e-4, a DC term in the tone fit.
     - function rows use these settings. ``make tmax`` recorded image_db of
       7.157 dB at 3 ps and 7.184 dB at 1.5 ps at tt, a shift of 0.03 dB.
   * - DR-10
     - The coarse and fine spans did not add up, and equal units give unequal
       steps.
     - medium
     - Graded bank units, FDAC LSB sized for the lowest current.
     - tuning rows. Met at tt: 960.9 to 1184.8 MHz, largest step and gap
       2.90 MHz, with bank units graded for overlapping spans. Open at the
       other corners.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - R2-1
     - A slow part at 85 C or a fast part at -40 C may have no code that
       reaches 1089 MHz.
     - high
     - Hold f_z over temperature at fixed process with the blend, widen the
       spans for process.
     - ``make spread`` records the series branch there at the tt trim codes.
       Open: at ss with 85 C, 1.62 V and high passives f_s lies 20.3 % below
       tt, and at ff with -40 C, 1.98 V and low passives 29.0 % above. If the
       shift holds at every code, that is more than the tuning range at tt
       (961 to 1185 MHz) can make up. The trim has not been run there.
   * - R2-2
     - A 200 ns supply ramp can kick a weak start-up circuit into life, which a
       slow real supply would not.
     - medium
     - Ramp the bias block with its real loads over 1 ms.
     - own row startup_slow: 100 % at tt, ss_cold and ff_hot.
   * - R2-3
     - -40 dBm tones detune the notch by more than the rejection allows.
     - high
     - The suggested fix was to test at a lower level; here the level of the
       locked rows stays at -40 dBm and the gyrator must become more linear.
     - function rows and the project's own row function_small_tt at
       -55 dBm. Held: 7.2 dB at -40 dBm after three recorded attempts, 36.6 dB
       at -55 dBm at tt. The -40 dBm rows stay open.
