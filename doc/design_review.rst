Design review
=============

The plan was reviewed before design work by reviewers with no part in it, who
worked failing cases through it by hand. A second review of the plan and the
specification followed. Each finding is listed with the failing case, its
severity, the fix and the test or run that covers it here, with its status after
the runs named in the README. DR-24 to DR-35 come from the review of the landed
corners and core and a second review of the plan revised for them.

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
     - function rows use these settings, on 60 ns runs fitted over their
       last 30 ns. ``make tmax`` on commit dd04fc4 recorded at tt the -55 dBm
       ratio at 32.46 dB at 3 ps and 32.62 dB at 1.5 ps (0.16 dB), the
       -40 dBm ratio at -0.09 and -0.10 dB, and P1dB at -30.481 dBm at 6 ps
       and -30.477 dBm at 3 ps.
   * - DR-10
     - The coarse and fine spans did not add up, and equal units give unequal
       steps.
     - medium
     - Graded bank units, FDAC LSB sized for the lowest current.
     - tuning rows. DAC units are now one finger geometry given as mult, so
       equal units give equal steps at every corner (largest step 1.61 to
       2.89 MHz). Met at tt and ss_cold; at ff_hot tuning_high and
       tuning_gap stay open (signoff/pending, failures note on the tuning
       map).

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

Findings from the first cut's measurements
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - DR-11
     - The R-referenced bias share moved f_z with the resistor corner the same
       way as the MIM, so no code reached 1089 MHz at ss_cold or ff_hot.
     - high
     - The gyrator and both DACs take constant currents from IREF, and the
       input stage too. The constant-gm generator feeds only the buffer.
     - tune rows at every corner and ``make spread``. K =
       f_s(ff_hot)/f_s(ss_cold) at the tt trim codes read 0.977 on the
       schematic branch on commit dbb7d6a, and reads 0.970 with the plain
       bias block (runs/spread.txt, commit 0160166).
   * - DR-12
     - M9 and M10 at the triode edge made I7, f_z and the loss follow the
       supply.
     - high
     - M9 is dropped: at ss and -40 C two LVT gate drives leave n3 about
       0.2 V below VDD, too little for a cascode. M10 alone runs at 1.5 um.
       M6 at 0.25 um and M5 at 0.5 um cut the output conductance at n1
       fivefold.
     - own row gyrator_headroom (at least 50 mV at every corner and code).
       I7 still moves 178 ppm per mV of VDD through M10's output
       conductance, which the drift row shows.
   * - DR-13
     - After trim the notch moved 0.11 MHz per mV of VDD.
     - high
     - Constant, supply-independent bias currents (7 to 12 ppm per mV) and a
       sinking Q DAC whose output does not see VDD.
     - own row drift at VDD +-10 mV (gating), +-20 mV and +-3 C (stretch).
       Met at +-10 mV on the extracted core with the old FDAC: 31.6 dB,
       0.12 MHz per mV (CI run of commit 9e8bf68). Reopened by the FDAC of
       unit fingers, whose output follows VDD through its summing node: 28.6
       dB. Longer FDAC fingers cost the ss_cold gain and two cascodes lacked
       headroom, so the row stands in signoff/pending after three recorded
       attempts (failures note on the supply). I7 still follows VDD through
       M10 (see DR-12).
   * - DR-14
     - The input stage's DC servo was never shown stable, and the response
       peaked 6.4 dB above the passband at 14 MHz.
     - medium
     - Smaller servo pair and mirror, CFB removed: the servo's own peaking
       fell from 2.1 to 0.6 dB and its phase margin rose to 85 degrees.
     - servo bench, own rows servo_pm and servo_peak at every corner. The
       remaining low-frequency peak is the filter's own response with the
       servo held (1.7 to 5.4 dB); servo_peak stays open.
   * - DR-15
     - The Q DAC moved the loss by 7 ohm while single factors moved it by 19
       to 163 ohm.
     - high
     - A MOS capacitor (LVT, in inversion) across c_q, biased by n1 - n4. A
       replica of M7 and M8 sets Vbias4 so that the sinking Q DAC alone sets
       n4 - n1. The capacitor's threshold moves with the corner the loss
       moves with, and its reach is 34 to 96 ohm on the schematic branch
       at the tt trim codes (commit dbb7d6a, and the same on commit 0160166).
     - rejection rows and ``make spread`` (runs/rs_table.txt).
   * - DR-16
     - The crossings move f_z further than the locked corners.
     - medium
     - Recorded, not mended: the locked corners stay as they are.
     - ``make spread`` (runs/spread.txt) for the branch and ``make
       crossings`` (runs/crossings.txt) for the whole filter's trim, headroom,
       servo and ramp benches (commit 8801000). The trim finds no code at
       four crossings and 2.0 dB at the fifth, and the two hot crossings with
       high passives still ring at QCODE 15 after the ramp; all five are
       listed in signoff/pending
       under keys with no colon.

Review of the revised plan and feasibility runs
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - DR-17
     - A Q DAC with fine steps spans too little loss to cover the corners.
     - high
     - The MOS capacitor's reach, a 1.5 uA LSB, and a loss null built mostly
       from device capacitance (Cgs6 and the wiring make C_n3; c_L is no
       longer a MIM).
     - rejection rows. The step is coarse at the top codes, which limited
       ff_hot; the rejection rows are met at every corner since the bias block
       went plain (clean-clone CI run of commit d44d45b).
   * - DR-18
     - K above 1.17 leaves a corner without a code at 1089 MHz.
     - high
     - Constant currents, device capacitance in C_n3, and the MOS capacitor,
       whose threshold raises f_s where the MIM lowers it.
     - tune rows at every corner; K = 0.977 on the schematic branch on
       commit dbb7d6a, 0.970 on commit 0160166 (runs/spread.txt). With low-Vt bank switches the tuning rows are met
       at ss_cold; tuning_high and tuning_gap stay open at ff_hot, where the
       trim lands on QCODE 15 (see DR-26); tuning_low is met there.
   * - DR-19
     - The trim's frequency offset and residual loss add at the lowest Z.
     - medium
     - FDAC units of one finger geometry, LSB 0.89 uA at tt (largest step
       2.89 / 1.91 / 1.61 MHz at tt / ss_cold / ff_hot, met); the trim walks
       every QCODE and tries the neighbouring span near an FCODE end.
     - rejection and tuning_step rows. Rejection was open at ff_hot
       (29.0 dB at QCODE 8), where the FCODE and QCODE steps left no code pair
       near both nulls; with the Vbe / R Q DAC the trim reaches 32.6 dB
       there at QCODE 15 (clean-clone CI run of commit ce2a6b5). Met.
   * - DR-20
     - At ss and -40 C the first cut's stack did not fit.
     - high
     - M6 at 200 um and 0.25 um with its body on its source, M7 at 60 um,
       R7 at 110 ohm, M10 alone.
     - own row gyrator_headroom.
   * - DR-21
     - 10 mV of VDD across the bench's 1 Mohm moved IREF by 0.09 %.
     - medium
     - The IREF pin is the source of a PMOS cascode held a fixed drop below
       VDD; the pin current moves 2.6 ppm per mV.
     - runs/bias_supply.txt; drift row.
   * - DR-22
     - M10 alone let I7 follow VDD - n3; a wider M10 added uncorrectable loss.
     - high
     - M10 at 1.5 um and a moderate width. The replica-drain master that the
       plan suggested was tried and dropped: its PMOS cascode cannot reach a
       drain level above the gate at 1.98 V.
     - drift row (open, see DR-13).
   * - DR-23
     - Vbias4 on M8 moved the loss by about 7 ohm in every variant.
     - high
     - Vbias4 now moves n4 against n1, which sets the MOS capacitor across
       c_q.
     - ``make spread`` reach table; rejection rows.

Review of the landed corners and core
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - DR-24
     - The trim, tune, two-tone, linearity and drift benches at one corner
       shared one trim search through files under build/trim, so a bench run
       alone could simulate other codes than in a full run.
     - high
     - Every bench that needs trimmed codes fits its own model, maps every
       code on it and refines with at most five AC runs of the whole filter.
       The shared files, their lock and their test are gone.
     - the trim bench's printed transistor_runs at every corner and sample:
       1 / 5 / 5 at tt / ss_cold / ff_hot and 1 to 5 in the ten samples, with
       the same codes in every bench at a corner (CI run of commit add2b71);
       the CI time before and after in the README. Closed.
   * - DR-25
     - At ff_hot the 30 dB window of the Q current (1.25 uA) is narrower than
       the Q DAC's LSB (1.735 uA), and I7 follows VDD - n3.
     - high
     - Hold I7 and I6 against the supply, then regrade the Q DAC.
     - rejection, core_rejection and function_small at ff_hot. The three
       rows are met (32.6, 36.2 and 31.9 dB at ff_hot, clean-clone CI run
       of commit ce2a6b5). The supply terms are
       recorded on the schematic branch (runs/loss_hold.txt): I7 moves 158 /
       598 / 117 and I6 226 / 352 / 170 ppm per mV at tt / ss_cold / ff_hot.
       The master loop of DR-32 holds I7 but was not taken (DR-33). The Q
       DAC's LSB at ff_hot is 0.97 uA since its full scale follows Vbe / R
       (DR-38): below the 1.25 uA window but above half of it, the plan's
       bound, so the finding stays open.
   * - DR-26
     - At the trimmed QCODE the loss does not hold across the tuning map, so
       tuning_high and tuning_gap fail at ff_hot.
     - high
     - Make the loss follow gm6 and the bank.
     - tuning rows at every corner. With the Vbe / R Q DAC the trim at
       ff_hot lands on QCODE 15 (14.6 uA), which meets the rejection row and
       tuning_low there (1030.3 MHz, clean-clone CI run of commit ce2a6b5).
       The R_s map
       and the Q windows are recorded on the
       schematic branch (runs/loss_hold.txt). At the trimmed QCODE, R_s moves
       by up to 6.0 / 2.9 / 4.9 ohm over COARSE 0 and 3 and FCODE 0 and 31.
       The nulling Q current differs by 4 to 6 uA between COARSE 0 and 3 at
       tt and ff_hot, and by 1.7 uA along FCODE on COARSE 0 at ff_hot. The
       master loop leaves both differences as they are (runs/loss_hold_loop.txt),
       so the loss that moves with COARSE and FCODE does not come from I7. A
       probe on a copy of the bank netlist, with the switches moved to the
       filt side of the units, left about 3 uA between COARSE 0 and 3 at
       ff_hot and opened 6 uA at ss_cold (scripts/loss_hold.py with that
       netlist, not recorded under runs/), so the difference follows the notch
       frequency more than the switch capacitance on n1. Open.
   * - DR-27
     - The core's layout script routes filt and n1 through a channel the length
       of the cell (filt 179 fF, n1 114 fF of wiring).
     - medium
     - Explicit placements and routes, filt at most 80 fF and n1 at most
       50 fF of wiring.
     - the extracted wiring capacitance; core_rejection and the tuning rows.
       Open and not taken up yet.
   * - DR-28
     - servo_peak judges the filter's own slope toward the notch.
     - medium
     - A row on the servo's own closed-loop peaking; servo_peak stays pending
       with its analysis.
     - servo bench at every corner: the row servo_closed_peak reads 0.72 /
       0.58 / 0.77 dB at tt / ss_cold / ff_hot against its 1 dB, and with the
       servo held the filter alone gives 3.9 / 3.7 / 3.8 dB of servo_peak's
       4.5 / 4.2 / 4.5 dB (clean-clone CI run of commit d44d45b). Closed;
       servo_peak stays listed open.
   * - DR-29
     - The bias block has 54 devices for five currents, and two cascodes sit
       in triode at ff_hot.
     - medium
     - Keep the R-referenced generator only where a figure needs it; every
       cascode 50 mV clear.
     - The generator fed only half of the buffer's current, and no figure
       needed it, so it is gone with its start-up: 26 transistors instead of 53
       and RREF, 112.4 uA drawn from VDD at tt instead of 123.3 uA
       (runs/bias_plain.txt). The master and the output units are
       standard-threshold under LVT cascodes, and every bias device keeps
       60 mV or more at every corner (headroom bench). stability, startup,
       startup_current (now the PMOS master's current, 4.94 to 5.00 uA) and
       startup_slow are met at every corner (clean-clone CI run of commit
       d44d45b). Closed.
   * - DR-30
     - The extracted notch lies 13.4 % below the schematic's, so a model fitted
       on schematic blocks misses the 1 % row by far.
     - high
     - The model is fitted at FILT and N1 of the extracted core: two drives at
       one setting split it into input stage (Y11 + Y12), bank (-Y12) and
       gyrator (Y22 + Y12). The port runs are made in the filter's own deck,
       so that the bias cell and the DACs set the currents and a mismatch
       sample's core is the one fitted (doc/failures.rst, 'Model fitted on the
       core alone drew other mismatch').
     - model_agreement at every corner on the extracted core: 0.013 / 0.075 /
       0.014 % at tt / ss_cold / ff_hot (CI run of commit add2b71). The
       planted fault that crosses FCODE0 and FCODE4 reads 2.3 to 3.1 %.
       Closed.

Review of the revised plan, second round
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - DR-31
     - An on switch puts its own capacitance on n1, which the port split books
       to the gyrator, so a fit at COARSE 0 reads f_z 2 to 5 % high at COARSE 2.
     - high
     - One RFIN run at each other COARSE code, the input stage and the
       gyrator known, books every change to the bank: c_n, r_n and g_n from
       filt to n1, and what the code adds at filt (c_f, g_f) and at n1 (c_sw,
       g_sw).
     - model_agreement with codes at every COARSE code (16 to 21 codes a
       corner in the CI run of commit add2b71); the model bench fails when a
       COARSE code has none. Closed.
   * - DR-32
     - No second device fits in series with M10 at ss_cold and 1.62 V.
     - medium
     - Hold I7 through its master, with that loop's stability and start-up
       shown.
     - gyrator_headroom; the recorded I7 coefficients. A symmetrical OTA
       holds M10R's drain at n3, with a Miller capacitor across M10R and a
       0.13 uA start-up pull-down on g10. On the schematic it starts from a
       200 ns ramp at every corner, g10 overshoots 30 / 10 / 37 % after a step,
       and M10R keeps 55 mV at ss_cold (runs/gyrator_master.txt). At the
       widths the layout's straps need, one start-up device left M10R 47 mV
       clear; three in series (0.11 uA) keep 56 mV with a 5.2 mV offset. The
       schematic is kept on the branch i7-master-loop and the layout was not
       drawn. Not taken, because of DR-33. Open.
   * - DR-33
     - A budget on I7 against VDD alone leaves it free to follow n3 between
       the corners.
     - medium
     - Hold I7 within 1 % over the corners and I7 and I6 to 50 ppm per mV.
     - the recorded I7 and I6 table. At an ideal IREF, I7 reads 86.3 / 77.8 /
       91.2 uA with the diode master (7.9 % either side) and 87.95 / 89.03 /
       87.37 uA with the loop (0.94 %). Holding I7 moves K at COARSE 1, FCODE
       16, QCODE 8 from 0.954 to 0.878, and to 0.841 with I6 held too, outside
       the 1.15 budget. The diode master's supply term had balanced the
       temperature and MIM terms of f_z (runs/gyrator_master.txt;
       doc/failures.rst, 'A master loop for I7 moves the notch between the
       corners'). On the whole filter the loop also costs 0.93 dB of gain at
       947 MHz at ss_cold for the same notch, and the ff_hot notches end below
       the trim target (runs/gyrator_master.txt), so the budget conflicts with
       the gain and rejection rows as the plan stands. Open.
   * - DR-34
     - The ff_hot window caps the Q LSB at 0.625 uA while the trimmed QCODEs
       span about 15 uA.
     - high
     - Find what sets the sample spread, then regrade the Q DAC.
     - the recorded depth windows and nulling Q currents; rejection rows. On
       the schematic branch, with the window taken as abs(R_s) within Z / 31.6
       and Z as 60 ohm (runs/loss_hold.txt), the windows are 1.0 to 2.1 uA at
       ff_hot, 2.2 to 3.1 uA at tt and 3.1 to 4.4 uA at ss_cold. The nulling Q
       current spans from below 0 to 15.7 uA over the corners and the corners
       of the map, and from below 0 to 3.1 uA over the ten tt samples. The sample spread follows
       the COARSE code that each sample trims at. COARSE 1 samples null at 1.0
       to 3.1 uA and trim to QCODE 3, and COARSE 2 samples null at 2.0 uA or
       below and trim to QCODE 1 or 2 (runs/signoff_trim.txt), as DR-26
       predicted. Within one COARSE code the samples still spread by about
       2 uA. Six of the smallest windows give 5.9 uA, against the 16 uA
       corner spread, so a regrade of the Q DAC alone cannot meet the budget.
       A probe with a 1.18 uA step over 1.2 to 18.8 uA gave 37.7 / 40.2 /
       32.5 dB of rejection and 27.9 dB of drift (doc/failures.rst, 'A master
       loop for I7 moves the notch between the corners'), so it was not kept.
       Open.
   * - DR-35
     - A model fit of about 50 settings with two drives costs 105 AC runs a
       search, repeated by five benches.
     - medium
     - Each bench fits in 11 AC runs: two drives at one setting, one RFIN run
       at each other COARSE code and six along FCODE and QCODE, with the
       gyrator interpolated between them (quadratic along FCODE, piecewise
       cubic along QCODE). The map of all 2048 codes is one ngspice batch of
       the model.
     - the fit's printed run count (11 at every corner and sample); the CI
       time before and after in the README (23 min 41 s for commit add2b71).
       Closed.

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - DR-36
     - Typical devices at -40 and 85 C: no code reaches 1089 MHz.
     - high
     - A bias share rising with temperature, with the I7 loop.
     - rejection_temp_ends; runs/temperature_law.txt. Open after three
       attempts.
   * - DR-37
     - Typical devices at 85 C: QCODE 15 undamps the gyrator.
     - high
     - Q DAC full scale bounded by the hot limit; now set as in DR-38.
     - stability_tt_hot; runs/q_reach.txt. Closed.
   * - DR-38
     - Hot crossings ring at QCODE 15 at 1.98 V.
     - high
     - Q DAC full scale from Vbe / R, falling with temperature and high
       resistors.
     - stability_tt_hot_highv, stability_ss_hot. Met; ss_cold and ff_hot
       trim at QCODE 15, no spare range.
