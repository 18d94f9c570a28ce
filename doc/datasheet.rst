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

    IREF (10 uA) -> bias block -> 20 uA each to the input stage, gyrator, buffer and both DACs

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
     - 10 uA into the pin, constant over temperature. The pin sits 0.44 to
       0.56 V below VDD
   * - COARSE[1:0]
     - input
     - Notch capacitor bank, 0 adds no unit and gives the highest span
   * - FCODE[4:0]
     - input
     - Frequency DAC, 0 gives the lowest notch
   * - QCODE[3:0]
     - input
     - Q trim, 15 gives the highest Q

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
     - 10 uA into IREF from a source that can hold the pin 0.6 V below VDD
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
spent.

.. generated trim begin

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

.. generated results end

Mismatch
~~~~~~~~

Ten fixed-seed mismatch samples at tt, each trimmed by its own search, on the
extracted core.

.. generated mismatch begin

.. generated mismatch end

Core alone
~~~~~~~~~~

The drawn core with its bench's current sources, trimmed over the FDAC and Q DAC
currents, from ``signoff/nandu_core.toml``.

.. generated core begin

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
   against the level of each tone, tt, after trim, extracted core
   (``runs/levels.txt``, ``make levels``). The image current detunes the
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
each stands as an open item.

.. generated spread begin

.. generated spread end

Open items
----------

Every row of the specification that is not met yet, and every crossing, is
listed here with its best figure and the analysis behind it. The row
startup_current keeps its limit of 3 to 8 uA, and its description still names
the current in RREF of the constant-gm generator. That generator was removed
from the bias block, so the row now judges the current of the PMOS master that
every bias output copies (about 5 uA), the one self-biased loop left.

.. generated open begin

.. generated open end
