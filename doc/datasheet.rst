nandu-notch datasheet
=====================

nandu-notch is an inductorless image-reject notch filter for the SKY130 receive
path. It sits between the LNA and the mixer, passes the 947 MHz channel with
2 to 3.5 dB of voltage gain, and after trim puts at least 30 dB of rejection on
the 1089 MHz image of a 71 MHz IF with high-side LO. The notch is a series
resonance between a MIM notch capacitor and a gyrator active inductor, so the
filter needs no spiral. You retune it at every corner through three static
code buses: a two-bit capacitor bank, a five-bit frequency DAC and a four-bit
Q trim.

Every figure in this datasheet says where it comes from: the behavioural model,
the schematic, or the drawn core extracted by Magic (capacitance only) with the
bias block, the DACs and the buffer as schematics. Every rejection figure is
taken after the trim search at that corner or sample.

Block diagram
-------------

::

    RFIN --Cin--> input stage ------ filt ------------------------> buffer ----> OUT
    (50 ohm)     M1 + Re, M2 cascode,   |                          (source       (1 kohm || 250 fF)
                 M3 source (servo), M4  c_n + bank <- COARSE[1:0]   follower)
                                        |
                                        n1
                                        |
                                        gyrator M5 to M10, c_q
                                        M5 master <- Vbias3 <- frequency DAC <- FCODE[4:0]
                                        M8 gate   <- Vbias4 <- Q DAC         <- QCODE[3:0]

    IREF (10.5 uA) -> bias block -> 20 uA each to the input stage, gyrator, buffer and both DACs
                                    (the Q DAC's full scale comes from its own Vbe / R generator)

The input stage turns the RFIN voltage into a current into filt. The branch of
c_n and the active inductor shorts filt at its series resonance, f_z =
1/(2 pi sqrt(L (c_n + c_1))) with L = C_n3/(gm6 gm7), through the branch's net
loss R_s. FCODE moves f_z through gm6, COARSE adds MIM units to c_n, and QCODE
trims R_s through Vbias4. The input stage, the bank and the gyrator form the
core, which is drawn as one cell.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - RFIN
     - input
     - From the LNA through 50 ohm, AC-coupled inside
   * - OUT
     - output
     - To the mixer input, 1 kohm in parallel with 250 fF, DC-coupled
   * - IREF
     - input
     - 10.5 uA into the pin, constant over temperature. The pin sits 0.44 to
       0.56 V below VDD
   * - COARSE[1:0]
     - input
     - Notch capacitor bank, 0 adds no unit and gives the highest span
   * - FCODE[4:0]
     - input
     - Frequency DAC, 0 gives the lowest notch
   * - QCODE[3:0]
     - input
     - Q trim, 15 gives the highest Q. The full scale is set inside by
       Vbe / R: 15.6 / 16.6 / 14.6 uA at tt / ss_cold / ff_hot (runs/q_reach.txt)

Codes are static CMOS levels at VSS or VDD. There is no logic, clock or enable.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - Reference
     - 10.5 uA into IREF from a source that can hold the pin 0.6 V below VDD.
       The recorded runs feed the pin from 10 uA in parallel with 1 Mohm, both
       from VDD. Every row was run at this one current only. A current 5 %
       low (10 uA into the pin) fails the rejection row at ff_hot (7.8 dB)
       and the tuning rows at tt (1034.8 to 1127.8 MHz, 12.2 MHz gap): one
       run of each outside CI on commit a1b472c
   * - Code pins
     - Static levels at VSS or VDD. The recorded runs drive every code pin
       from an ideal voltage source
   * - Source and load
     - 50 ohm source; 1 kohm in parallel with 250 fF at OUT
   * - Corners judged
     - tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors
       high), ff_hot (ff, 1.98 V, 85 C, low)

How to trim
-----------

Trim once for each part and each operating point. The trim codes are found in
two steps, and every bench that needs codes runs both itself:

1. A behavioural model (``models/nandu_notch.va``) is fitted from 11 small AC
   runs of the core at its FILT and N1 ports, in the filter's own deck at that
   corner. Every code (4 x 32 x 16) is then mapped on the model in one batch,
   and the codes whose model notch lies within 3 % of 1089 MHz are the
   candidates.
2. At most five AC runs of the whole filter on transistors refine the model's
   best codes. Each run measures the notch, the model's frequencies near those
   codes are scaled by what it found, and the search stops once the corrected
   model's best codes are measured and a run reached 35 dB.

To trim the filter at a corner and print the codes, rejection, gain and noise
figure, run::

    make netlists model layout
    signoff sim signoff/nandu_notch.toml trim --corner tt

``--samples 10`` adds the fixed-seed mismatch samples, and ``make map`` records
the model's notch and depth at every code at each corner in
``runs/map_CORNER.csv``. The search fails loudly when the model has no code near
the image, when a transistor run lies more than 2 % from the model, or when no
run shows a notch.

The codes that the trim bench chose in the recorded run are below, with the
model's rejection at those codes beside the one measured on the whole filter
with the core extracted, and the number of transistor AC runs the search
spent. Where the model shows no code within 3 % of the image, the search
gives no codes and its row reads none.

.. generated trim begin

From the signoff run of commit ce2a6b5 (make record): the trim bench's codes at each corner and sample.

.. list-table::
   :header-rows: 1

   * - Corner
     - COARSE
     - FCODE
     - QCODE
     - Notch (MHz)
     - Model (dB)
     - Measured (dB)
     - Transistor runs
   * - tt
     - 1
     - 8
     - 5
     - 1089.615
     - 38.5
     - 39.0
     - 1
   * - ss_cold
     - 1
     - 5
     - 15
     - 1088.507
     - 43.5
     - 40.7
     - 1
   * - ff_hot
     - 0
     - 12
     - 15
     - 1089.554
     - 32.0
     - 32.6
     - 5
   * - tt, sample 1
     - 2
     - 28
     - 4
     - 1089.012
     - 44.4
     - 45.9
     - 1
   * - tt, sample 2
     - 1
     - 1
     - 4
     - 1089.216
     - 43.1
     - 44.1
     - 2
   * - tt, sample 3
     - 2
     - 15
     - 3
     - 1088.327
     - 39.0
     - 38.3
     - 1
   * - tt, sample 4
     - 2
     - 10
     - 3
     - 1089.336
     - 39.8
     - 43.1
     - 1
   * - tt, sample 5
     - 1
     - 14
     - 5
     - 1089.065
     - 51.6
     - 46.2
     - 1
   * - tt, sample 6
     - 2
     - 20
     - 2
     - 1089.295
     - 41.2
     - 43.7
     - 1
   * - tt, sample 7
     - 2
     - 24
     - 4
     - 1088.651
     - 44.1
     - 43.7
     - 1
   * - tt, sample 8
     - 2
     - 30
     - 2
     - 1088.844
     - 46.0
     - 46.9
     - 1
   * - tt, sample 9
     - 1
     - 14
     - 5
     - 1088.996
     - 46.5
     - 51.5
     - 1
   * - tt, sample 10
     - 1
     - 27
     - 5
     - 1089.428
     - 41.5
     - 39.9
     - 1
   * - tt, -40 C
     - none
     - none
     - none
     - none
     - none
     - none
     - 0
   * - tt, 85 C
     - none
     - none
     - none
     - none
     - none
     - none
     - 0

.. generated trim end

Results
-------

The tables in this section and the next three are written by ``make
datasheet`` (``scripts/datasheet.py``) from the records that ``make record``
keeps of a sign-off run (``runs/signoff_*.csv``, ``runs/signoff_trim.txt``), so
edit the generator, not the tables. Where a row has several values at a corner
(the ramp rows over COARSE and FCODE), the one nearest its limit is shown.
"Listed open" rows stand in ``signoff/pending`` with their best figure and the
analysis behind them (see `Open items`_).

.. generated results begin

From the signoff run of commit ce2a6b5 (make record): every row's figures.

.. list-table::
   :header-rows: 1
   :widths: 16 14 8 8 8 20 12

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
     - Status
   * - function_tt (after trim)
     - at least 30 dB
     - 0.30
     - not judged
     - not judged
     - extracted core, other blocks schematic
     - missed, listed open
   * - function (after trim)
     - at least 30 dB
     - 0.30
     - -0.63
     - 1.11
     - extracted core, other blocks schematic
     - missed, listed open
   * - rejection (after trim)
     - at least 30 dB
     - 39.01
     - 40.73
     - 32.61
     - extracted core, other blocks schematic
     - met
   * - gain
     - at least 2 dB
     - 3.20
     - 2.23
     - 3.50
     - extracted core, other blocks schematic
     - met
   * - noise
     - at most 14 dB
     - 12.59
     - 12.08
     - 12.74
     - extracted core, other blocks schematic
     - met
   * - tuning_low
     - at most 1040 MHz
     - 1033.63
     - 1003.32
     - 1030.27
     - extracted core, other blocks schematic
     - met
   * - tuning_high
     - at least 1140 MHz
     - 1147.94
     - 1175.37
     - 1110.03
     - extracted core, other blocks schematic
     - missed, listed open
   * - tuning_step
     - at most 3 MHz
     - 2.80
     - 1.94
     - 1.60
     - extracted core, other blocks schematic
     - met
   * - tuning_gap
     - at most 3 MHz
     - 1.82
     - 1.91
     - 29.97
     - extracted core, other blocks schematic
     - missed, listed open
   * - linearity (after trim)
     - at least -32 dBm
     - -30.3
     - not judged
     - not judged
     - extracted core, other blocks schematic
     - met
   * - stability
     - at most 1 mV
     - 5.63e-07
     - 6.33e-06
     - 2.29e-08
     - extracted core, other blocks schematic
     - met
   * - startup
     - 95 to 105 %
     - 100
     - 100
     - 100
     - extracted core, other blocks schematic
     - met
   * - power
     - at most 20 mW
     - 12.7
     - not judged
     - not judged
     - extracted core, other blocks schematic
     - met
   * - model_agreement
     - at most 1 %
     - 0.0112
     - 0.0607
     - 0.032
     - model against the extracted core
     - met
   * - depth_stretch (after trim)
     - at least 45 dB
     - 69.98
     - not judged
     - not judged
     - extracted core, other blocks schematic, code pins from ideal sources
     - met (stretch)
   * - noise_stretch
     - at most 10 dB
     - 12.59
     - not judged
     - not judged
     - extracted core, other blocks schematic
     - missed (stretch)
   * - startup_slow
     - 95 to 105 %
     - 100
     - 100
     - 100
     - extracted core, other blocks schematic
     - met
   * - function_small_tt (after trim)
     - at least 30 dB
     - 43.69
     - not judged
     - not judged
     - extracted core, other blocks schematic, code pins from ideal sources
     - met
   * - headroom_margin
     - at least 50 mV
     - 81
     - 33
     - 66
     - extracted core, other blocks schematic
     - missed (stretch)
   * - gyrator_headroom
     - at least 50 mV
     - 164
     - 58
     - 66
     - extracted core, other blocks schematic
     - met
   * - function_small (after trim)
     - at least 30 dB
     - 43.69
     - 31.29
     - 31.87
     - extracted core, other blocks schematic, code pins from ideal sources
     - met
   * - servo_pm
     - at least 45 deg
     - 84
     - 86
     - 83
     - extracted core, other blocks schematic
     - met
   * - servo_peak
     - -60 to 0 dB
     - 4.54
     - 4.21
     - 4.43
     - extracted core, other blocks schematic
     - missed, listed open
   * - servo_closed_peak
     - at most 1 dB
     - 0.72
     - 0.58
     - 0.77
     - extracted core, other blocks schematic
     - met
   * - startup_current
     - 3 to 8 uA
     - 4.98
     - 4.94
     - 5.00
     - extracted core, other blocks schematic
     - met
   * - rejection_temp_ends (after trim)
     - at least 30 dB
     - no value
     - not judged
     - not judged
     - extracted core, other blocks schematic
     - missed, listed open
   * - stability_tt_hot
     - at most 1 mV
     - 1.52e-06
     - not judged
     - not judged
     - extracted core, other blocks schematic
     - met
   * - stability_tt_hot_highv
     - at most 1 mV
     - 1.98e-06
     - not judged
     - not judged
     - extracted core, other blocks schematic
     - met
   * - stability_ss_hot
     - at most 1 mV
     - not judged
     - 0.0278
     - not judged
     - extracted core, other blocks schematic
     - met
   * - drift (after trim)
     - at least 30 dB
     - 28.68
     - not judged
     - not judged
     - extracted core, other blocks schematic
     - missed, listed open
   * - drift_20mv_stretch (after trim)
     - at least 30 dB
     - 24.18
     - not judged
     - not judged
     - extracted core, other blocks schematic
     - missed (stretch)
   * - drift_3c_stretch (after trim)
     - at least 30 dB
     - 19.05
     - not judged
     - not judged
     - extracted core, other blocks schematic
     - missed (stretch)

.. generated results end

Mismatch
~~~~~~~~

Ten fixed-seed mismatch samples at tt, each trimmed by its own search, on the
extracted core.

.. generated mismatch begin

From the signoff run of commit ce2a6b5 (make record): every row's figures.

.. list-table::
   :header-rows: 1

   * - Row
     - Sample
     - Figure
     - Status
   * - rejection_mismatch (after trim)
     - tt, sample 1
     - 45.89 dB
     - met
   * - rejection_mismatch (after trim)
     - tt, sample 2
     - 44.12 dB
     - met
   * - rejection_mismatch (after trim)
     - tt, sample 3
     - 38.29 dB
     - met
   * - rejection_mismatch (after trim)
     - tt, sample 4
     - 43.09 dB
     - met
   * - rejection_mismatch (after trim)
     - tt, sample 5
     - 46.19 dB
     - met
   * - rejection_mismatch (after trim)
     - tt, sample 6
     - 43.66 dB
     - met
   * - rejection_mismatch (after trim)
     - tt, sample 7
     - 43.68 dB
     - met
   * - rejection_mismatch (after trim)
     - tt, sample 8
     - 46.91 dB
     - met
   * - rejection_mismatch (after trim)
     - tt, sample 9
     - 51.49 dB
     - met
   * - rejection_mismatch (after trim)
     - tt, sample 10
     - 39.87 dB
     - met

.. generated mismatch end

Core alone
~~~~~~~~~~

The drawn core with its bench's current sources, trimmed over the FDAC and Q DAC
currents, from ``signoff/nandu_core.toml``.

.. generated core begin

From the signoff run of commit ce2a6b5 (make record): every row's figures.

.. list-table::
   :header-rows: 1
   :widths: 16 14 8 8 8 20 12

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
     - Status
   * - core_rejection (after trim)
     - at least 30 dB
     - 50.84
     - 41.43
     - 36.22
     - extracted core alone
     - met

.. generated core end

Curves
------

Every curve is plotted by ``make plots`` (``scripts/plots.py``) from a file
under ``runs/``, and names the commit of its run.

.. figure:: response.png

   Gain from RFIN to OUT at the trimmed codes at each corner, extracted core
   (``runs/response_CORNER.csv``, trim bench of the recorded sign-off run).

.. figure:: tuning.png

   Notch centre against FCODE at the QCODE that trim chose at tt. Lines are
   the model (``runs/map_tt.csv``, ``make map``), points the whole filter on
   transistors with the core extracted (``runs/centres_tt.csv``, tune bench).
   Where a line and its points part at a span end, the notch is shallow there
   and the map and the tune bench's 10 dB test disagree on whether it counts;
   where both find a notch, the centres agree.

.. figure:: noise.png

   Noise figure at the trimmed codes from ``.noise`` with a 50 ohm source,
   extracted core (``runs/noise_CORNER.csv``, trim bench). The dashed line is
   the 14 dB limit at 947 MHz.

.. figure:: compression.png

   Output level less input power at 947 MHz in the stepped single-tone
   transient at tt, after trim, extracted core (``runs/compression_tt.csv``,
   linearity bench). The compression point is where this first falls 1 dB
   below its mean over the three lowest steps. Above -29 dBm the level rises
   again, which was not studied here.

.. figure:: levels.png

   Image tone below channel tone with two equal tones at 947 and 1089 MHz
   against the level of each tone, tt, after trim, extracted core, code pins
   from ideal sources (``runs/levels.txt``, ``make levels``). The image current detunes the
   gyrator, so the ratio falls with the level.

.. figure:: drift.png

   Rejection after trim at tt with the codes held while the supply or the
   temperature is stepped, extracted core (``runs/drift_tt.csv``, drift
   bench).

.. figure:: nandu_core.png

   The drawn core (``make layout-png``).

Spread and crossings
--------------------

At fixed codes the series resonance of the bank and the gyrator moves little
between the locked corners, because cold raises f_s where high MIM lowers it.
K = f_s(ff_hot) / f_s(ss_cold) is the spread that the bank and the FDAC must
cover. The crossings of the supply and temperature ranges do not cancel, and
each stands as an open item. The table comes from ``make spread`` on the
commit it names, which carries the plain bias block.

.. generated spread begin

From runs/spread.txt, written by make spread from the netlists of commit 4dbea1c, at COARSE 1, FCODE 8, QCODE 5 (chosen by signoff sim trim --corner tt --samples 0). The series branch of the bank and the gyrator on their schematics, with the bias and the DACs, seen from filt.

.. list-table::
   :header-rows: 1

   * - Point
     - Process
     - Passives
     - VDD (V)
     - Temp (C)
     - f_s (MHz)
     - Shift (%)
   * - tt
     - tt
     - nom
     - 1.80
     - 27
     - 1255.49
     - +0.00
   * - ss_cold
     - ss
     - high
     - 1.62
     - -40
     - 1268.96
     - +1.07
   * - ff_hot
     - ff
     - low
     - 1.98
     - 85
     - 1231.49
     - -1.91
   * - ss
     - ss
     - nom
     - 1.80
     - 27
     - 1222.75
     - -2.61
   * - ff
     - ff
     - nom
     - 1.80
     - 27
     - 1289.56
     - +2.71
   * - cold
     - tt
     - nom
     - 1.80
     - -40
     - 1439.73
     - +14.68
   * - hot
     - tt
     - nom
     - 1.80
     - 85
     - 1110.27
     - -11.57
   * - passives_high
     - tt
     - high
     - 1.80
     - 27
     - 1184.56
     - -5.65
   * - passives_low
     - tt
     - low
     - 1.80
     - 27
     - 1333.95
     - +6.25
   * - vdd_1.62
     - tt
     - nom
     - 1.62
     - 27
     - 1218.60
     - -2.94
   * - vdd_1.98
     - tt
     - nom
     - 1.98
     - 27
     - 1287.69
     - +2.56
   * - ss_hot_lowv_high
     - ss
     - high
     - 1.62
     - 85
     - 995.49
     - -20.71
   * - ff_cold_highv_low
     - ff
     - low
     - 1.98
     - -40
     - 1631.04
     - +29.91
   * - ff_hot_lowv_low
     - ff
     - low
     - 1.62
     - 85
     - 1176.51
     - -6.29
   * - ss_cold_lowv_low
     - ss
     - low
     - 1.62
     - -40
     - 1440.98
     - +14.77
   * - ff_hot_highv_high
     - ff
     - high
     - 1.98
     - 85
     - 1083.17
     - -13.72

K = f_s(ff_hot) / f_s(ss_cold) = 0.9705.

.. generated spread end

Open items
----------

Every row of the specification that is not met yet, and every crossing, is
listed here with its best figure and the analysis behind it. The row
startup_current keeps its limit of 3 to 8 uA, and its description still names
the current in RREF of the constant-gm generator. That generator was removed
from the bias block, so the row now judges the current of the PMOS master that
every bias output copies (about 5 uA), which the IREF pin loop sets. That loop
is the one self-biased loop left.

.. generated open begin

From signoff/pending, which CI prints.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Item
     - Best figure and analysis
   * - nandu_notch:spec:function_tt
     - 0.30 dB at tt with -40 dBm tones after three recorded attempts; the image current alone swings n1 about 0.1 V and detunes the gyrator (43.7 dB at -55 dBm; CI run of commit 6872186)
   * - nandu_notch:spec:function
     - -40 dBm tones detune the gyrator at every corner, as for function_tt: 0.30 dB at tt, -0.63 dB at ss_cold, 1.11 dB at ff_hot; with -55 dBm tones 43.7, 31.3 and 31.9 dB (CI run of commit 6872186)
   * - nandu_notch:spec:tuning_high
     - 1110.0 MHz at ff_hot after three recorded attempts: the trim lands on QCODE 15, the top of the Vbe / R Q DAC (14.6 uA there), where COARSE 0 spans 1071.9 to 1110.0 MHz; each COARSE code needs its own Q current there and the loss is not held across the map (1147.9 MHz at tt, 1175.4 MHz at ss_cold; CI run of commit 6872186)
   * - nandu_notch:spec:tuning_gap
     - 30.0 MHz at ff_hot after three recorded attempts: at the trimmed QCODE 15 COARSE 1 keeps its notch from 1043.2 to 1069.1 MHz, COARSE 2 only from 1030.3 to 1031.2 MHz and COARSE 3 loses it, over-compensated; tuning_low is met there at 1030.3 MHz (1.82 MHz at tt, 1.91 MHz at ss_cold; CI run of commit 6872186)
   * - nandu_notch:spec:servo_peak
     - 4.2 to 4.5 dB from 31 to 36 MHz; the servo's own closed-loop peaking is 0.6 to 0.8 dB (servo_closed_peak, met), and with the servo held the filter's own slope toward the notch gives 3.7 to 3.9 dB, which no servo can remove (servo candidates in runs/servo_candidates.txt)
   * - nandu_notch:spec:drift
     - 28.7 dB at tt with VDD 10 mV high after three recorded attempts (CI run of commit 6872186): the FDAC of unit fingers, which the tuning_step row needs, lost the supply compensation that the old master's narrow switch gave, and its output follows VDD through the summing node (0.163 MHz per mV); longer fingers cost the ss_cold gain and two cascodes lacked headroom at 1.62 V; a loop that holds M10R's drain at n3 cut the notch's supply term on the schematic from 0.221 to 0.084 MHz per mV but moved K from 0.954 to 0.878: on the whole filter the ff_hot notches then end below the trim target and ss_cold loses 0.93 dB of gain at 947 MHz for the same notch, so it was not taken (make gyrator-master, runs/gyrator_master.txt); a Q DAC step of 1.18 uA instead of 1.73 uA left it at 27.9 dB, since the supply term sets it
   * - nandu_notch:spec:rejection_temp_ends
     - no code reaches the image at typical devices after three recorded attempts: on the model map the lowest notch 10 dB deep lies at 1131.8 MHz at -40 C and the highest at 1037.0 MHz at 85 C, so the trim finds no candidate (at fixed codes f_s moves +14.8 % and -11.7 %); probe currents that rise with temperature (ideal, with a wider FDAC) met the row at beta 0.5 (36.3 and 42.3 dB) but moved ss_cold and ff_hot apart (K 0.97 to 1.12): the ss_cold tune map fell to 922 to 1096 MHz and the ff_hot noise figure rose to 14.12 dB; at -40 C 30 dB needs a cold shift below +10.4 % while tuning_high at ss_cold needs one above +11.5 %, so with the diode master no law holds both (runs/temperature_law.txt, doc/failures.rst)
   * - crossing_ss_hot_lowv_high
     - ss, 85 C, 1.62 V, high passives: f_s 20.9 % below tt at the tt trim codes (schematic branch, make spread on commit 0160166); the model shows no code with a notch within 3 % of 1089 MHz, so trim finds none; the bias block's ncas source MPN sits 134 mV into triode (make crossings on commits 4bfbaa7 and 2ab62bd; the trim and headroom figures as on 39fff4e and 0160166); the supply ramp at QCODE 15 settles there with the Vbe / R Q DAC (row stability_ss_hot)
   * - crossing_ff_cold_highv_low
     - ff, -40 C, 1.98 V, low passives: f_s 30.2 % above tt at the tt trim codes; the model shows no code with a notch within 3 % of 1089 MHz, so trim finds none (make crossings on commits 39fff4e, 0160166, 4bfbaa7 and 2ab62bd, the same figures; on commit 8801000 the lowest span reached only down to 1254 MHz)
   * - crossing_ss_cold_lowv_low
     - ss, -40 C, 1.62 V, low passives: f_s 14.9 % above tt and R_s +50 ohm at the tt trim codes, beyond the span and the Q DAC reach; the model shows no code with a notch within 3 % of 1089 MHz, so trim finds none (make crossings on commits 39fff4e, 0160166, 4bfbaa7 and 2ab62bd, the same figures)
   * - crossing_ff_hot_highv_high
     - ff, 85 C, 1.98 V, high passives: f_s 13.9 % below tt at the tt trim codes; the model shows no code with a notch within 3 % of 1089 MHz, so trim finds none; the least gyrator Vds - Vdsat is -11 mV; the supply ramp at QCODE 15 settles (make crossings on commits 4bfbaa7 and 2ab62bd; the trim and headroom figures as on 39fff4e and 0160166)
   * - crossing_ff_hot_lowv_low
     - ff, 85 C, 1.62 V, low passives: f_s 6.4 % below tt and R_s +28 ohm at the tt trim codes; the model shows no code with a notch within 3 % of 1089 MHz, so trim finds none; the bias block's ncas source MPN sits 59 mV into triode (make crossings on commits 39fff4e, 0160166, 4bfbaa7 and 2ab62bd, the same figures)

.. generated open end
