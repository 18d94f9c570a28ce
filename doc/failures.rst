Design failures
===============

Each entry gives what failed, why, and what was changed. Open entries say so.

Frequency and Q DAC switches never closed
-----------------------------------------
The first DACs steered PMOS unit currents through NMOS switches into the DAC
output. That output sits at Vbias3 or Vbias4 (1.1 to 1.6 V), so a switch gate at
VDD had about 0.6 V of drive less a raised threshold, and every bit stayed open.
Each DAC now switches NMOS units in their sources, where the gate sees the full
supply, and folds the summed sink into a 1:1 PMOS mirror.

pfet_01v8 needs about 1 V of gate drive at L = 0.5 um
------------------------------------------------------
Mirrors drawn with pfet_01v8 at 0.5 um or longer needed 1.2 V of source-gate
voltage at a few microamperes, which left no room for a cascode at 1.62 V. The
bias block, the gyrator's PMOS source and the DACs use pfet_01v8_lvt.

M9 in triode, so I7 fell short of its mirror
--------------------------------------------
In the first gyrator n3 sat at 1.45 V, which is Vgs7 plus Vgs6 with the body
effect of M6, and M9 went into triode. M7 then ran at 77 uA instead of 200 uA.
M6 now has its body on its source (isolated p-well in deep n-well), which saves
about 0.15 V, M7 is wider and the M9 cascode bias was lowered. The stack is
still short: `make headroom` shows M9 about 50 mV into triode at tt and about
200 mV at ss_cold. This entry is open.

Closed: M9 is gone. At ss and -40 C the two LVT gate drives (M7 and M6) leave n3 only about 0.2 V below VDD, which no cascode fits. M10 alone, at 1.5 um, sources I7, and the gyrator_headroom row holds every gyrator device 50 mV clear of triode.

Q trim too weak for the spread of the loss
------------------------------------------
The loss at 1089 MHz moves by about 7 ohm per femtofarad of c_q, while the
whole Q DAC range moves it by only about 6 ohm at tt. A 1.6 fF change of c_q
moved the loss null from one end of the Q DAC range to the other, so c_q was
centred at tt by simulation. Between corners the loss differs by 40 to 140 ohm,
and in mismatch by tens of ohm, because I7 is set by M9 at the edge of triode.
The trim search finds no notch at ss_cold and ff_hot, and none in 9 of 10
mismatch samples, even when it starts from the Q DAC ends. This entry is open.

Closed: a MOS capacitor (an LVT device in inversion, drain and source on n4, gate on n1) sits across c_q, and Vbias4 sets n4 - n1 through a replica of M7 and M8, so the sinking Q DAC alone moves the capacitor. Its threshold follows the process corner that the loss follows. The reach is 29 to 89 ohm on the schematic (runs/rs_table.txt).

Stack and notch spread at the corners
-------------------------------------
An exploration on copies of the gyrator showed that the stack can be made to
fit at ss_cold (M6 180 um, M7 80 um at 0.25 um, M9 320 um, M10 640 um at 1 um,
R7 195 ohm, all-IREF bias for the gyrator and the FDAC), with every gyrator
device 50 mV clear of triode at every corner. The loss at 1089 MHz then rose to
about +250 ohm at tt, mostly from the drain capacitance of the wide M9, and no
value of c_q cancelled it. The plan's budget of n3 at 1.30 V is not reachable
at ss and -40 C, where M6 needs about 0.70 V of gate drive at 1 mA even at
300 um. With all-IREF bias the inductance still falls to 0.73 of tt at ff_hot,
and with the MIM 11.5 % low there the notch stays about 20 % high. These sizes
were not taken. The corners need a retune of the gyrator itself (a smaller I6
with a faster M6, a lower I7 with a small M9, a stronger Q DAC). This entry is
open.

Closed at the locked corners: constant currents from IREF, M9 dropped, M6 at 0.25 um and the MOS capacitor across c_q brought K to 1.018 on the schematic branch when this was closed (0.943 after the later centring on the extracted core, and 0.977 on commit dbb7d6a after the DAC and bank-switch changes, and 0.970 with the plain bias block on commit 0160166, runs/spread.txt), and the trim finds a notch at tt, ss_cold, ff_hot and in every mismatch sample. The crossings of section 3 of the plan stay out of reach and are listed in signoff/pending.

Output still settling 900 ns after the supply ramp
--------------------------------------------------
The ramp bench read 3.4 mV peak-to-peak at the output in its last window. The
output was not oscillating but settling, because the gate feed of M1 (15 kohm
with the 10.8 pF Cin) and of the buffer follower (60 kohm with 1 pF) had time
constants of 162 ns and 60 ns. The feeds are now 5 kohm and 20 kohm, and the
window reads 0.14 mV at tt.

Buffer gate biased at 1.73 V
----------------------------
The buffer replica ran 20 uA through a device and a resistor that were scaled for
a seventh of the follower current, so its gate level came out 0.3 V high. The
replica device is now at the follower's current density (0.42 um at 20 uA) and
its resistor carries the output level at that current.

Input stage gain moved 7 dB over corners
----------------------------------------
The load device M4 carries the small difference between the M1 current and the
M3 source, so a fixed M3 mirror let the M4 current move from 0.05 mA to 1 mA over
corners. A servo now holds filt at the level of a replica of M4, which fixes the
M4 current at 21 times its 20 uA reference. A source resistor on M3 halves its
noise current.

Response peaks at 14 MHz
------------------------
From RFIN to OUT the filter peaked at 14 MHz, 5.1 dB above its 947 MHz gain at
tt (6.8 dB at ss_cold, 3.4 dB at ff_hot), and a 10 mV input step overshot by
6.7 mV at tt. The servo bench (``signoff sim signoff/nandu_notch.toml servo``,
COARSE 0, FCODE 16, QCODE 8) showed that the servo loop itself was stable, with
70 to 73 degrees of phase margin at the three corners. Two poles inside the
loop sat only three to five times above the 5 MHz crossing: RFB with CFB and
the pair's gate at FLP, and the 16/4 mirror. At 18 MHz the loop gain was still
-12.6 dB with -148 degrees of phase, so the closed servo lifted a disturbance at
FILT by up to 2.1 dB (largest |1/(1+T)|).

The pair is now 40/1 and the mirror 8/2, and CFB is gone, so both poles lie near
70 and 100 MHz. The phase margin is 85 to 87 degrees and |1/(1+T)| peaks at
0.45 to 0.62 dB. The crossing, the slew rate and CF are unchanged. A narrower
pair (20/1) did better still, but it raised the tail node so far that MT was left
9 mV clear of triode at ff_hot, against 67 mV at 40/1. A larger CF would slow the
slew that pulls the M3 gate down after the supply ramp.

The rest of the peak belongs to the filter, not to the servo. With the M3 gate
held at AC ground the largest gain between 1 and 500 MHz still lies 3.4 dB (tt),
5.4 dB (ss_cold) and 1.7 dB (ff_hot) above the 947 MHz gain, because the bank
and gyrator load FILT more and more as the frequency nears the notch. The peak
is now 3.9, 5.7 and 2.3 dB at those corners, and the step overshoot at tt is
4.8 mV. The overshoot remains because the input coupling (CIN with RG) and the
servo form two high-pass sections in cascade. Meeting no peak above the
947 MHz gain needs a load on FILT that rises toward 947 MHz, which is a change
of the filter, not of the servo. This entry is open.

Notch collapses with -40 dBm tones
----------------------------------
After trim the small-signal rejection at tt was 38.8 dB, but with two -40 dBm
tones the image came out 1.8 dB above the channel. A transient at that level
showed n1 swinging 206 mV peak-to-peak and the M7 current swinging from 30 uA
to 288 uA around its 160 uA bias, so the gyrator's transconductances, and with
them L and the loss, move with the signal. The image tone alone does this: at
the notch the whole input-stage current flows through the bank, so n1 swings by
Gm v_in / (w C_bank). A larger bank lowers that swing but loads filt at 947 MHz
by the same factor, so for a given passband gain the n1 swing stays near four
times the filt swing, about 0.1 V at -40 dBm.

Three attempts were recorded, all at tt with the trim search run first:

1. The first cut: -1.8 dB at -40 dBm, 21.8 dB at -50 dBm.
2. More current and wider devices in the gyrator (I7 314 uA with 440 ohm
   degeneration, M6 and M7 wider, a larger bank): 12.6 dB at -40 dBm, with
   rejection 36.7 dB, gain 3.0 dB and NF 13.1 dB. Three of the four coarse
   spans lost their notch at one FCODE end, so it was not taken.
3. A larger bank with more M7 degeneration (390 ohm) and a smaller CL:
   7.3 dB at -40 dBm and 36.1 dB at -55 dBm, with rejection 33.8 dB, gain
   3.1 dB and NF 12.5 dB. This one was taken, and the bank and FDAC were then
   regraded for the tuning rows.

Headroom caps M7's linear range (n3 = n1 + Vgs6 must stay about 0.3 V below
VDD), and the bank is capped by the passband gain, so 30 dB at -40 dBm is out
of reach for this topology at 1.8 V. The locked function rows stay open at
-40 dBm, and the project's own row at -55 dBm (36.6 dB) is met. This entry is
open.

Replica and DAC output mirrors near triode
------------------------------------------
``make headroom`` showed the buffer replica's PMOS source 52 mV into triode at
tt, and the Q DAC output 83 mV into triode at ff_hot with QCODE 15. Both mirror
pairs are wider now (16 um and 40 um), which leaves them 38 mV and 27 mV clear
at tt. At ff_hot the Q DAC output is still 39 mV into triode at QCODE 15, and
the cascode devices of the two bias masters (MPCC, MPG2C) are 62 mV and
17 mV into triode (164 mV and 124 mV before the pcas current came from IREF
alone). A wider MPB clears MPCC only by taking the output units below 50 mV at
ff_hot. The bias cascodes are mended as the note 'Bias master cascode in triode
at ff_hot' tells. In the headroom bench of that change every device at ff_hot,
the Q DAC output at QCODE 15 included, keeps at least 66 mV.

IREF loop stayed off with a PMOS reference
------------------------------------------
The IREF pin is the source of the cascode MPI, whose gate comes from the diode
MPD, and MPD is fed from the pin current through MND. The bench's ideal source
forces its current through MPI at any pin voltage, so every ramp started. A
PMOS current source in its place cannot lift the pin above VDD, and after a
200 ns ramp the block stayed off at every corner, the constant-gm generator
too, because its cascode bias pcas now comes from IREF. A start-up like the
generator's (MSI1 to MSI3) now pulls pg down until the pin current flows. The
bias_ramp deck runs a second block from a PMOS reference and prints
pin_start_pct, which read 1.1e-5 % without the kick.

Pin cascode alone left the IREF mirror on the supply
----------------------------------------------------
With the pin held 0.5 V below VDD the pin current moved 1.9 ppm per mV, but
IB_GYR still moved 48 ppm per mV at tt, because the drain of the 9-unit mirror
into pc follows VDD. Units of L = 8 only brought it to 33 ppm per mV. The
mirror and its diode now sit under a wide-swing NMOS cascode (MNREFC, MNCC,
ncas from MPN into MNCD), and IB_GYR moves 8.0 ppm per mV at tt.

Fingered devices mirror off ratio at the corners
------------------------------------------------
A mirror drawn as one W = 19 nf = 19 device against W = 1 units gave 19.00 at
tt, 20.43 at ss_cold and 18.31 at ff_hot. The kit scales the corner threshold
shift with the total width of the instance, not the finger width, so devices of
different total width move apart at the corners. Ratioed groups in the bias
block are now units of one geometry with mult (MNREF, MNC, MNBC, MND and their
cascodes).

Ramp bench lost its operating-point values
------------------------------------------
Vectors made with let after the operating point belong to that plot, so the
transient could not read them. The bench now keeps them as control variables.

Headroom walk skipped the buffer sink
-------------------------------------
The pattern that leaves DAC and bank switches out of the headroom list also
matched the buffer's current sink MSK. Its unit test caught this, and the pattern
now takes only numbered switches and the always-on copy.

Centring done on copies without junction areas
----------------------------------------------
The gyrator was first centred on hand-made copies of its netlist whose MOS
lines had no ad, as, pd or ps, so the drain and source junctions were missing.
The schematic, which has them, put the notch about 60 MHz lower and found no
notch at tt. Every copy now carries the junction areas the schematic gives, and
the centring was redone on the schematic and then on the extraction.

Notch lost on the extracted core
--------------------------------
The first drawing of the new core extracted 80 fF of wiring on n3, 50 fF on n4
and 176 fF on N1, most of it from mirror and replica devices interleaved with
the RF devices. The notch fell to about 800 MHz and its depth to 0.1 dB. The
layout now keeps the devices whose drains are RF nodes apart from their masters
and replicas and runs n3, n4, N1 and FILT in a channel of their own, which
brings n3 to 23.5 fF to quiet nodes, n4 to 12.9 fF and N1 to 73.4 fF. c_L was
then dropped, since Cgs6 and the wiring make C_n3, R7 came down to 110 ohm for
more gm7 against the remaining loss, and c_q and the bank were centred on the
extraction.

Rejection at ff_hot limited by the Q step
-----------------------------------------
The MOS capacitor across c_q is steepest at the top codes, where ff_hot and
ss_cold trim, so one QCODE step there moves the loss by 5 to 9 ohm against the
2 ohm that 30 dB allows at Z of about 60 ohm. Three attempts were recorded, all
on the trim bench:

1. The retuned schematic with a 2 uA LSB: 32.3 / 36.0 / 26.4 dB at tt /
   ss_cold / ff_hot with the replica feed at 60 uA.
2. A 1.5 uA LSB with c_q centred over the corners, schematic: 35.6 / 31.8 /
   30.6 dB, and 30.7 dB least in 10 mismatch samples.
3. The same centred on the extracted core: 44.3 / 30.7 / 29.1 dB, and 34.7 dB
   least in 10 mismatch samples.

A finer step needs a Q range wider than the 4 bits give, because the supply
term of I7 (178 ppm per mV through M10's output conductance) spreads the
nulling code from QCODE 3 at tt to 13 at ss_cold. This entry is open.

Since then the Q DAC's QCODE 7 to 8 step, which was missing at ff_hot, was
restored (DAC units of mixed finger widths, below): 29.4 dB at ff_hot with the
DAC change alone (``signoff sim signoff/nandu_notch.toml trim --samples 0``
before the bank change), and 29.0 dB with the low-Vt bank switches as well
(the same bench with its samples on commit 7ddd934, which also gave 40.5 dB at
tt, 34.9 dB at ss_cold and 33.6 to 49.0 dB over the 10 mismatch samples). At ff_hot one FCODE step moves the notch 1.2 MHz and one
QCODE step 4.4 MHz, so the code pairs near 1089 MHz lie too far apart to put
both the frequency and the loss within what 30 dB allows. These are not
counted as attempts. With the plain bias block the trim reaches 34.9 dB at
ff_hot (QCODE 9, clean-clone CI run of commit d44d45b), so the rejection rows
are met at every corner; the note 'Tuning at ff_hot lost its low end when the
trim moved to QCODE 9' gives what that cost. The step and range of the Q DAC are
unchanged, so this entry stays open.

Notch follows the supply after trim
-----------------------------------
After trim at tt the notch moves 0.14 MHz per mV of VDD, so 10 mV below
nominal leaves 28.1 dB (schematic, make drift). The bias outputs move only 7 to
12 ppm per mV; the remaining term is I7, which follows VDD - n3 through M10's
output conductance, and I6, which follows VDD through the FDAC's PMOS output
mirror (66 ppm per mV). A replica-drain master for M10 was tried on copies and
dropped, because its PMOS cascode cannot hold a drain above its gate at
1.98 V.

Closed at +-10 mV: on the extracted core, centred again, the notch moves
0.12 MHz per mV and -2.29 MHz per C, and the drift row reads 31.6 dB (CI run
of commit 9e8bf68). The stretch rows stay missed: 26.8 dB at +-20 mV and
18.7 dB at +-3 C.

Reopened by the FDAC of unit fingers (commit 7ddd934): the notch then moved
0.166 MHz per mV and the drift row read 28.6 dB (``signoff run
signoff/nandu_notch.toml`` on that commit). The FDAC output went from 44 to
226 ppm per mV at tt. The old master's single narrow switch, gated by VDD,
had dropped about 9 mV at 20 uA; that drop fell as VDD rose, which lowered
every output about as much as the outputs' channel-length modulation raised
it. This was a side effect of the master's sizing, not a design choice.
With one switch per finger the drop is 0.4 mV, and the outputs follow VDD
through the summing node, which sits a PMOS gate drop below VDD. Three
attempts are recorded, none committed: the first as a schematic change, the
other two as probes on copies of the extracted netlist at tt, ss_cold and
ff_hot:

1. FDAC fingers and the PMOS output mirror at L = 2 um: 0.142 MHz per mV and
   29.1 dB at +-10 mV after trim at tt, in a ``signoff run`` of the whole
   configuration on that change. On a copy of the netlist the FDAC output
   still moved 198 / 217 / 101 ppm per mV at tt / ss_cold / ff_hot. The run moved the ss_cold spans
   so that trim chose COARSE 2, where the gain at 947 MHz is 1.60 dB against
   the 2 dB of the gain row, so the change was not kept.
2. An NMOS low-Vt cascode on the units, its gate on the master's diode with a
   matching low-Vt cascode above the master: the cascode's Vgs exceeds the
   units' threshold, and the units and master sit 58 to 121 mV into triode.
3. A cascode mirror with stacked diodes (cascode gate one low-Vt Vgs above
   the master's): the units hold 0.48 V of Vds, but the output cascode has
   14 mV of margin at tt and sits 209 mV into triode at ss_cold, 1.62 V,
   where the summing node is only a PMOS gate drop below VDD.

The drift row stays in signoff/pending with 28.6 dB, the figure of the
``signoff run`` on commit 7ddd934. A cascode with headroom at 1.62 V needs a bias level that
the single 20 uA FDAC input does not give; that is the next step.

Tuning map loses codes away from the trimmed span
-------------------------------------------------
The tune bench maps every code at the QCODE that trim chose, and a code counts
only where its notch lies 10 dB below the gain 20 MHz to each side. The loss
left at one QCODE differs from span to span, so the spans away from the
trimmed one are shallower. On the extracted core before the attempts below
(CI run of commit b03bdf1): at tt COARSE 3 FCODE 9 read 10.0 dB, so the step
over it was 3.20 MHz; at ss_cold and ff_hot whole spans lost their notch, which
left the range at 1050 to 1133 and 1062 to 1108 MHz and gaps of 18 and 32 MHz.
A probe of the depth at FCODE 16 over every COARSE and QCODE showed the QCODE
of the deepest notch moving by about 1.7 codes per COARSE step, upward at
ss_cold and downward at tt and ff_hot. Three attempts are recorded:

1. A finer FDAC LSB (0.56 uA) with regraded bank units, extracted core:
   dropped, because one mismatch sample, whose f_s lay 8 % high from
   bias-mirror mismatch, then fell outside every span.
2. DAC units of one finger geometry (entry above), extracted core: every FCODE
   step now 1.6 to 1.9 MHz, and the map at ss_cold 1073 to 1165 MHz with a
   33 MHz gap, at ff_hot 1028 to 1113 MHz with a 27 MHz gap
   (``signoff sim ... tune --samples 0`` on the DAC change alone, run before
   the bank change of attempt 3 and not committed on its own).
3. Low-Vt bank switches. Their source sits at n1, 0.52 to 0.68 V above VSS, so
   the standard device had little gate drive at ss_cold, 1.62 V, and its
   on-resistance added loss with every unit switched in. With nfet_01v8_lvt
   the deepest QCODE at ss_cold is 9 or 10 at every COARSE. ``signoff sim
   signoff/nandu_notch.toml tune --samples 0`` on commit 7ddd934: tt 1033.3 to
   1150.3 MHz, largest step 2.89 MHz, gap 1.82 MHz; ss_cold 1005.5 to
   1178.2 MHz, 1.91 and 1.91 MHz; ff_hot 1030.9 to 1112.5 MHz, step 1.61 MHz
   and a 27.5 MHz gap. tuning_low and tuning_step are met at every corner,
   and ss_cold meets all four rows.

Left open: at ff_hot (trimmed at COARSE 0, QCODE 8) the spans below need up
to 4 QCODEs less, because the negative resistance that c_q and the MOS
capacitor give rises as the frequency falls, and the switch resistance that
offsets it at ss_cold is small at ff_hot. COARSE 2 FCODE 0 to 20 and all of
COARSE 3 lose their notch there, and tuning_high (1112.5 MHz) and tuning_gap
(27.5 MHz) stay in signoff/pending. A loss in series with each unit that
follows the same corner as c_q's negative resistance would be the next lever.

Crossed corners out of reach, and ringing at QCODE 15
-----------------------------------------------------
The whole filter was run once at each crossing of the corners (``make
crossings``, extracted core, runs/crossings.txt, last on commit 8801000). The
temperature term of the gyrator is the largest single factor (f_s +14.7 % at
-40 C and -11.6 % at 85 C, ``make spread`` on commit dbb7d6a, +14.8 % and
-11.7 % on commit 0160166); at the locked
corners the process and the passives cancel it, at the crossings they add to
it. The trim found no code at four crossings and ended at 2.0 dB at ff, -40 C,
1.98 V, low passives, where every span lies above 1253 MHz. At the two hot
crossings with high passives the output still swings 45 and 31 mV
peak-to-peak 1.9 us after the supply ramp at QCODE 15 (48 and 33 mV at 2.9 us
on the 3 us ramp of commit 9c851c6), which points to a net loss below zero
at the top codes there. Bias cascodes (MPN, MPG2C) and the buffer's PMOS
source leave saturation at the hot crossings, and at ff, 85 C, 1.98 V, high
passives the gyrator's least Vds - Vdsat is -14 mV. The input-stage servo
keeps 84 to 86 degrees of phase margin and the bias starts at all five.
Nothing was changed: the tuning span would have to reach about 20 % below and
30 % above tt (f_s at the tt trim codes, ``make spread``), against the 5 %
below and 6 % above 1089 MHz that the map reaches at tt now (1033 to
1150 MHz). The crossings are listed in signoff/pending. This entry is open.

Nodesets on more nodes change the AC result
-------------------------------------------
Tried twice as a faster start for the AC runs. First (commit f2a56c5):
nodesets on every node, taken at another code, at reltol 1e-4.
``scripts/op_paths.py`` then put the notch up to 0.46 MHz away from both paths
from scratch at ss_cold, and the cause was taken to be an operating point that
is not unique. Second (commit 2ecaca1): nodesets on every node at the first
solution and reltol 1e-6, which took each operating point in 10 to 80 Newton
iterations. The tune map at tt then gained two notches at COARSE 3 and its
largest step read 15.3 MHz, and at ss_cold the centres moved by up to
0.12 MHz. At ss_cold, COARSE 2, FCODE 0, QCODE 9, the operating point of that
path lay within 11 uV of the one from scratch at every node, yet the notch sat
0.116 MHz higher and 6.6 dB shallower (-33.2 against -39.8 dB). With nodesets
on the plain nodes alone (no device-internal nodes, default tolerances) it
moved 0.45 MHz there and 5.4 MHz at COARSE 0, FCODE 11. The paths from
scratch at reltol 1e-3 and 1e-6 agree at those codes to 0.001 MHz, and so does
the path from the bias generator's loop nodes (runs/op_paths_ss_cold.txt). So the operating point is unique to the precision the
notch needs; it is the AC result that depends on the nodesets, by a mechanism
inside ngspice that was not looked into. The figures of the second attempt
come from the sign-off tune runs of commit 2ecaca1 and from probes with the
same Filter that are not kept under runs/. Fix: the benches keep
nodesets on the bias generator's ten loop nodes alone, and the faster start is
not taken; ``scripts/op_paths.py`` now also runs the codes where the notch
moved (runs/op_paths_*.txt).

What the benches use: Newton fails from scratch because of the bias
generator's two self-biased loops (the bias cell alone needs gmin stepping
too). The benches solve the deck once from scratch and then hold only the
generator's ten loop nodes as nodesets, at ngspice's default tolerances
(nandu.bench.Filter). At tt each operating point then converges by Newton
alone at nearly every code (about 40 iterations), and an AC run takes about
0.7 s instead of 3.5 s. At ss_cold and ff_hot it still ends in gmin stepping
(350 to 510 iterations at ss_cold, about 1.5 s of each run, and about 250 at
ff_hot). Nodesets on the cascode midpoints or the start-up nodes as well sent
Newton back to gmin stepping at tt.

DAC units of mixed finger widths
--------------------------------
Found with the Q DAC's currents printed at every code on the extracted core at
ff_hot: QCODE 8 gave 13.39 uA against 13.38 uA at QCODE 7, so that step was
missing, and the depth at QCODE 7 and 8 read the same at every COARSE. The
units were W = 1, 2, 4 and 8 um (the last as two 4 um fingers) from a 13.3 um
master, and the FDAC's 0.525 to 8.4 um from a 14.3 um master. The kit scales
its corner threshold shift with the total width of an instance (as the entry on
fingered mirrors above found in the bias block), so the units moved apart at
the corners: per LSB 2.10 / 1.97 / 1.86 / 1.67 uA in the Q DAC at ff_hot, and
1.07 against 0.92 uA in the FDAC, whose steps were 0.28 uA at FCODE 15 to 16
against 1.07 uA at the LSB. Fix: every unit, master and base of both DACs is
now made of 1 x 1 um fingers given as mult (FDAC master 23, base 130; Q DAC
master 12), each with one unit switch per finger. The binary ratios are then
exact at every corner (FDAC LSB 0.890 / 0.836 / 0.937 uA and Q DAC LSB
1.709 / 1.717 / 1.713 uA at tt / ss_cold / ff_hot, probe on the extracted
core). The mult form shares one mismatch draw per unit, scaled by its whole
area as the kit's mismatch terms divide by sqrt(l*w*mult).


The paper's biquad misfits the gyrator
--------------------------------------
The first model of the gyrator was the biquad of equation (1) of *A CMOS
Monolithic Image-Reject Filter* (section 2.2), a second-order over a first-order
admittance, fitted by Levy's linear method to the gyrator's admittance at n1 on
the extracted core at tt, COARSE 0, FCODE 16, QCODE 8 (11 points, 850 to 1350
MHz). Its real part missed by up to 11 % of the admittance and its imaginary part
by 1.5 %, which is about 0.5 % of notch frequency at the codes away from the fit.
The real part of the admittance rises almost linearly with frequency there,
which equation (1) cannot follow because it drops M8's source node. Fix: the
model keeps that node (n4, with c_4 and gm8), so the admittance is third order
over second order; the fit then leaves a residual of 2e-5 and the six fitted
values are found exactly from its six coefficients, with the gm of M6, M7 and M8
taken from the run's operating point. Measured with an exploratory script on the
working tree before commit a214ebc; not recorded under runs/.

Model fitted on the core alone drew other mismatch
--------------------------------------------------
The first fits ran the extracted core in a deck of its own, with bench current
sources carrying what the bias cell and the DACs give in DC runs of their own,
as the plan describes the block runs. At the three corners the model then held
the whole filter to 0.12, 0.22 and 0.08 % (tt, ss_cold, ff_hot), with an error
that grew linearly along FCODE from the stand-in FDAC current. In the mismatch
samples its notch lay up to 2.2 % from the filter's at the same codes: the trim
at tt used all five runs in three samples, and four others ended without codes,
three of them on its 2 % check. The kit draws each device's mismatch as the netlist is expanded,
so the core in a deck of its own gets other draws than the core inside the
filter at the same seed. Fix: the port runs of the filter's benches are made in
the filter's own deck, with a current source on its n1 node and the probes on
its filt and n1 nodes, so that the bias cell and the DACs set the currents as
in use and the fitted core is the sample's. The model then held the filter to
0.013, 0.075 and 0.014 %, and every tt sample trimmed in one or two runs. The
core's own bench has no filter and keeps the core alone with its stand-ins.
Runs: `signoff sim signoff/nandu_notch.toml model` and `trim` at tt, ss_cold
and ff_hot on the working tree before commit a214ebc; not recorded under runs/.

Trim stopped at the model's first pick
--------------------------------------
The first search stopped as soon as the corrected model's best codes had been
measured. At ss_cold that was after one run, at 33.1 dB, where the search it
replaced had found 34.9 dB at COARSE 1, FCODE 4, QCODE 9. Fix: the search stops
there only once a run has reached 35 dB, 5 dB above the rejection row, and
otherwise spends its remaining runs on the corrected model's next codes; at
ss_cold it now finds 34.9 dB in five runs (CI run of commit add2b71).

Bias master cascode in triode at ff_hot
---------------------------------------
The PMOS master of the bias block (MPC under its cascode MPCC, with pc at the
cascode's drain) sat 62 mV into triode at ff_hot, and the constant-gm master's
cascode MPG2C 17 mV. With pcas common to the master and the outputs, the
cascode keeps Vsg(MPC) - Vsd(MPC) across it, so the stack needs the master's Vsg
to exceed both Vdsat and 100 mV. An LVT master at 5 uA has too little Vsg at
ff_hot, and a wider MPB only moved the shortfall to the output units. Fix: the
master and the output units are standard-threshold (W = 16, L = 1) under the
LVT cascodes, which adds about 0.15 V to their Vsg. Every bias device then keeps
60 mV or more at every corner (runs/bias_plain.txt, one factor at a time). The
constant-gm generator went at the same time, so IB_BUF now comes from IREF alone
and rises from 16.8 to 19.75 uA at ss_cold. That leaves the buffer's replica
source MPO 33 mV clear at ss_cold, where it had at least 65 mV, and it now
sets the stretch row headroom_margin.

Tuning at ff_hot lost its low end when the trim moved to QCODE 9
----------------------------------------------------------------
With the plain bias block the outputs at ff_hot read 20.02 uA instead of
20.26 uA, and the trim there moved from QCODE 8 (29.0 dB) to QCODE 9 (34.9 dB),
so the rejection row is met at every corner. The tune map is taken at the
trimmed QCODE, and at QCODE 9 COARSE 1 keeps a notch only from 1056 to 1067 MHz
while COARSE 2 and 3 lose theirs, so tuning_low reads 1056.1 MHz at ff_hot
(1030.9 MHz at QCODE 8 before). The model map at ff_hot shows the cause: each
COARSE code holds its whole span at its own QCODE (9 for COARSE 0, 7 to 8 for
COARSE 1, 6 to 7 for COARSE 2 and 5 to 6 for COARSE 3), and 30 dB at the image needs
QCODE 9 on COARSE 0, where the best depth at QCODE 8 is 25 dB. No single QCODE
gives both rows at ff_hot while the loss is not held across the map, which is
the cause already recorded for tuning_high and tuning_gap there. The row stands
in signoff/pending. Runs: the clean-clone CI run of commit d44d45b, and
`signoff sim signoff/nandu_notch.toml map --corner ff_hot` on commit d44d45b.

A master loop for I7 moves the notch between the corners
--------------------------------------------------------
M10 copies a diode-connected master, so I7 follows VDD - n3 through M10's
output conductance. On the schematic branch at COARSE 1, FCODE 16, QCODE 8
with an ideal IREF, I7 reads 86.3 / 77.8 / 91.2 uA at tt / ss_cold / ff_hot
(7.9 % either side of its mean) and moves 158 / 598 / 117 ppm per mV of VDD,
and I6 moves 226 / 352 / 170 ppm per mV through the FDAC. n3 itself does not
move with VDD. The notch follows at 0.221 MHz per mV at tt (``make loss-hold``,
runs/loss_hold.txt).

A symmetrical OTA was tried that holds the master's drain at n3: MI1 senses
n3 and MI2 the master drain, MPB and MNO drive g10, a Miller capacitor sits
across M10R and a 0.13 uA pull-down on g10 starts it. The master can no longer
be a PMOS cascode, because M10's drain lies below its gate at ff_hot and above
it at ss_cold. On the schematic (``make gyrator-master``, runs/gyrator_master.txt)
it holds I7 to 0.94 % over the corners and 4.2 / -40 / 4.5 ppm per mV, it
starts from a 200 ns supply ramp at every corner, and g10 overshoots 30 / 10 /
37 % after a step into the master drain. The notch's supply term at tt falls
from 0.221 to 0.084 MHz per mV.

It was not taken, for two reasons:

1. K falls from 0.954 to 0.878 at those codes (0.841 with I6 held as well).
   The diode master's loss of I7 at ss_cold and gain at ff_hot had been
   balancing the temperature and MIM terms of f_z. On the whole filter with
   the schematic core, the ff_hot notches then end at 1243 MHz, below the
   1259 MHz that the tt trim codes give, so the trim would no longer reach
   the image there. At ss_cold the notch at 1259 MHz needs COARSE 3 instead
   of COARSE 1, and the gain at 947 MHz falls 0.93 dB further (1.83 dB below
   tt against 0.90 dB with the diode master), which would take the gain row
   there from 2.26 dB to about 1.3 dB. Widening the tuning range cannot win
   that gain back, because the larger capacitance is what loads filt.
2. The Q current that nulls R_s rises at every corner instead of closing up:
   2.0 to 7.2 uA at tt, 14.4 to 23.0 uA at ss_cold and 8.5 to 11.5 uA at
   ff_hot at the trim codes (runs/loss_hold.txt against runs/loss_hold_loop.txt).
   ss_cold then needs nearly the Q DAC's full scale of 25.6 uA.

The layout's straps need 1.5 to 2.4 um wide devices in these groups. At those
widths, with one start-up device, the loop's offset grew to 12.8 mV at
ss_cold, which left M10R 47 mV from triode and I7 at -128 ppm per mV. With
the start-up pull-down as three devices in series (0.11 uA) and a 2.75 uA
tail, the offset is 5.2 mV, M10R keeps 56 mV and I7 moves 4.2 / -34 / 4.3 ppm
per mV ("loop, three-device kick" in the same record).

An FDAC with a cascoded sink and a wide-swing PMOS mirror was drawn beside it.
It holds I6 to 13 / 27 / 11 ppm per mV and widens the span to 100 to 131
units of IB / 18 (scripts/loss_hold.py on that cell, schematic). Holding I6 as
well moves K further, to 0.841, so it is kept back with the loop. Both
schematics are kept on the branch i7-master-loop (commit 83a30ee), outside the
main line, and the layout was not changed. Holding I7 and I6 against VDD
without moving K needs a term in f_z that follows temperature the way the
diode master's supply term did at the two corners, which the plan does not
have yet.

This is the first of the three attempts that the drift row gets again.

The second was a finer Q DAC, as a probe on the netlist of commit 0160166:
the master at 17 unit fingers instead of 12 and one always-on base unit, so
QCODE 0 to 15 give 1.2 to 18.8 uA in 1.18 uA steps. ``signoff sim
signoff/nandu_notch.toml trim --corner tt,ss_cold,ff_hot --samples 0`` read
37.7 / 40.2 / 32.5 dB (38.3 / 34.7 / 34.9 dB before), the depth at tt fell to
44.4 dB against the 45 dB stretch row (59.1 dB before), and the drift bench
at tt read 27.9 dB. The drift is set by the notch's supply term (0.164 MHz
per mV), not by what the trim leaves, so the finer step was not kept.

The entry is open.

The notch follows temperature at typical process
------------------------------------------------
With typical devices at 1.8 V the trim finds no code at -40 C or at 85 C
(row rejection_temp_ends). On the model map the notches 10 dB deep reach only
1131.8 to 1328.1 MHz at -40 C and 959.9 to 1037.0 MHz at 85 C (``signoff sim
signoff/nandu_notch.toml trim`` and ``map --corner tt --at temp=-40,85`` on
commit 4832769). At fixed codes f_s moves +14.8 % at -40 C and -11.7 % at
85 C. The gyrator and the FDAC take constant currents from IREF, so gm6 and
gm7 follow the carrier mobility. At the locked corners the slow devices, high
passives and low supply of ss_cold cancel the cold term, and the fast ones
cancel the hot term at ff_hot (K = 0.97), so no bench ran typical devices at
either end.

``make temperature-law`` (runs/temperature_law.txt, commit a7200f9) adds
ideal probe currents to IB_GYR and IB_FDAC on the schematic series branch to
find the law the bias needs. f_s follows the gyrator's current as about
I^0.43 and the FDAC's as I^0.22 at every temperature. A share of the 20 uA outputs that
rises as T / 300 K and is zero at 27 C (beta = 0.5) brings the ends to +6.0 %
and -6.3 %, but it moves ss_cold to -6.6 % and ff_hot to +4.1 % (K = 1.115),
because the cold and hot terms no longer cancel the process and passive
terms there. The same share taken as a PTAT current over a res_high_po
resistor, blended with IREF, also carries the resistor corner and is worse
(K = 1.102 already at beta = 0.3).

Three attempts were run on the whole filter with the extracted core, each on
a copy of commit 85f7bc2 whose bias netlist carried the probe currents (ideal
sources, so they bound what a circuit with the same law can do) and whose
FDAC had 100 base units over an 18-unit master instead of 130 over 23, which
widens each span from about 48 to 60 MHz:

1. beta = 0.35. Trim: 34.5 dB at -40 C, 13.2 dB at 85 C (notch no higher
   than 1078.8 MHz, COARSE 0, FCODE 30, QCODE 1); tt, ss_cold and ff_hot
   43.5 / 36.7 / 36.9 dB. Tune: tt 996.9 to 1134.2 MHz with a 5.8 MHz gap
   (trimmed at QCODE 2, where COARSE 0 has no notch), ss_cold 946.7 to
   1124.0 MHz with a 16.0 MHz gap.
2. beta = 0.5. Trim: 36.3 dB at -40 C and 42.3 dB at 85 C, so the row is
   met, but ff_hot trims at COARSE 2 with a 14.12 dB noise figure against
   the 14 dB row, and the tune map at ss_cold reaches 922.4 to 1096.3 MHz
   (gap 43.7 MHz).
3. beta = 0.3 below 27 C and 0.45 above. Trim: 38.5 dB at -40 C, 22.9 dB at
   85 C (1086.9 MHz, 24.4 dB deep at COARSE 0, FCODE 30); ff_hot at COARSE 2
   with 14.14 dB; the tune map at ss_cold 954.7 to 1133.2 MHz.

In every attempt the 947 MHz gain at -40 C was 1.90 to 1.96 dB, because that
trim lands on COARSE 3. The ends conflict with the locked corners as long as
the diode master's supply term sits in f_z, because ss_cold lies 0.881 times
the cold shift from tt and ff_hot 1.111 times the hot shift
(runs/temperature_law.txt). At the cold end, 30 dB at -40 C needs the cold
shift below +10.4 % (the lowest notch at -40 C lies at 986.1 MHz in 27 C's
frequencies), while tuning_high at ss_cold (its map tops out at 1161.1 MHz
in the same terms) needs it above +11.5 %. At the hot end, 85 C needed
beta = 0.5 (a hot shift of -6.3 %), which puts ff_hot 4.1 % above tt, where
the trim moves to COARSE 2 and the noise figure passes 14 dB.

With the I7 master loop of the entry above the branch puts ss_cold at -2.1 %
and ff_hot at +1.5 % with the same beta = 0.5 (K = 1.036), and the five points
(tt, both ends, ss_cold, ff_hot) within 1.157 of each other, against 1.300
now. That needs the loop drawn in the core and a bias share that rises with
temperature and stays zero at 27 C at every resistor corner (a PTAT current
less a share of a bandgap current, both over one resistor), which the plan
does not have. The row stands in signoff/pending. This entry is open.

The gyrator rang at QCODE 15 with typical devices at 85 C
---------------------------------------------------------
After the 200 ns supply ramp at QCODE 15, OUT kept swinging 32.6, 29.8, 20.7
and 20.2 mV peak-to-peak at tt, 1.8 V and 85 C (COARSE 0 FCODE 0, COARSE 0
FCODE 31, COARSE 3 FCODE 0, COARSE 3 FCODE 31), as much as in the window
before (row stability_tt_hot, ``signoff sim signoff/nandu_notch.toml ramp
--corner tt`` on commit 3cd3b7e). The ramp bench ran at tt only at 27 C,
where the same codes settle to 5 nV.

Each Q DAC step pulls Vbias4, and with it n4, down by the same voltage at
every corner, but the loss it removes grows as M7's drain nears triode, and
M7's margin with no Q current follows its threshold: 522 mV at ss_cold,
423 mV at tt, 372 mV at tt and 85 C. On the schematic series branch at
COARSE 0 FCODE 0, the old full scale of 25.6 uA moved R_s by 38.8 ohm at
ss_cold, 89.4 ohm at tt, 111.3 ohm at ff_hot and 131.0 ohm at tt and 85 C
(-8.5 to -139.6 ohm there; ``make q-reach``, runs/q_reach.txt). The full
scale had been sized by the ss_cold need, and nothing bounded it by what the
hot corners tolerate. The same ramp with QCODE as a parameter, on a copy of
the bench, settled at tt and 85 C at every code end up to QCODE 11
(18.8 uA). QCODE 12 (20.5 uA) still decayed at COARSE 0 FCODE 0, by a factor
of 0.45 every 100 ns, and QCODE 13 (22.2 uA) swung 16.8 mV there.

Fix: the Q DAC's master has 16 unit fingers instead of 12, so the LSB is
1.25 uA and QCODE 15 sinks 18.75 uA. The whole configuration on that change
(commit 4bfbaa7) meets stability_tt_hot at 7 nV and keeps every row that
held before. The trims moved to QCODE 4 / 13 / 12 at tt / ss_cold / ff_hot,
with 38.9 / 37.9 / 34.8 dB of rejection. ss_cold nulls its loss at 16.25 uA,
which leaves 15 % of full scale above it.

The crossing with fast devices, high passives, 1.98 V and 85 C, which swung
31 mV, settled with that full scale (``make crossings`` on commit 4bfbaa7).
The other hot crossings still rang; the next entry takes them up.

The filter still rang at QCODE 15 at 85 C and 1.98 V
----------------------------------------------------
After the supply ramp at QCODE 15, OUT kept swinging 5.60 mV at tt, 1.98 V,
85 C (COARSE 0 FCODE 0). With slow devices and high passives at 85 C it kept
16.3 and 8.9 mV at 1.62 V (COARSE 0, FCODE 0 and 31) and 40 to 50 mV at all
four code ends at 1.98 V, where the loop also left its operating point (rows
stability_tt_hot_highv and stability_ss_hot, recorded failing on commit
b9a3a4d). The ramp deck then ran 2.0 us; it now runs 2.4 us and compares the
last two 0.2 us windows, as those rows were specified.

Cause: the Q DAC's full scale was a fixed 18.75 uA, while the loss it removes
moves with the corner. On the schematic series branch at COARSE 0 FCODE 0,
85 C and 1.98 V, with no Q current, R_s goes from -3.6 ohm with low passives
to -46.4 ohm with high passives (slow devices) and from +23.3 to -18.6 ohm
(fast devices); the process moves it by about 25 ohm and the supply, from
1.62 to 1.98 V, by 25 to 30 ohm (``make q-reach``, runs/q_reach.txt). On
copies of the netlist the MIM corner sets most of the passive part: c_q 11 %
larger moves R_s by -14.8 ohm at tt, 1.98 V, 85 C, the bank's c_n 11 % larger
by -0.1 ohm. The resistor corner scales what each LSB removes, since each
LSB lowers Vbias4 across R4. So the current at which R_s reaches -85 ohm,
10 ohm short of where the ring starts, runs from 11.5 uA (slow, high
passives, 1.98 V) to 25.1 uA (ff_hot), while ss_cold needs about 16 uA at
-40 C and ff_hot about 15 uA to null their loss.

Attempt 1 (commit debc0c6): the Q DAC makes its own full scale, Vbe of a PNP
less the Vgs step of two LVT followers at a 14:1 density ratio, across a
high_po resistor, mirrored onto its 16-finger master. It falls with
temperature (Vbe falls and the Vgs step rises) and with the high-resistor
corner, and moves 5 % from 1.62 to 1.98 V. At 74 um (17.4 / 18.5 / 16.2 uA at tt /
ss_cold / ff_hot, 13.1 uA with slow devices, high passives, 85 C, 1.98 V)
every code end settled at tt, 85 C at 1.8 and 1.98 V and with slow devices
and high passives at 85 C and 1.62 V. At 1.98 V COARSE 0 still rang,
18.7 mV at FCODE 0 and 12.6 mV at FCODE 31. The trim found 37.1 / 39.4 /
45.6 dB at QCODE 5 / 13 / 14.

Attempt 2 (commit 6872186): the same generator with RQ at 84 um, from a
sweep on copies of the netlist: at 80, 82, 84, 86 and 88 um the ramp at
COARSE 0 FCODE 0 with slow devices, high passives, 85 C and 1.98 V left 7.5,
1.09, 0.028, 0.001 and 0.00003 mV, and the ff_hot trim found 41.8, 38.7,
32.6, 30.5 and 28.0 dB, each at QCODE 15. 84 um gives 15.6 / 16.6 / 14.6 uA
at tt / ss_cold / ff_hot and 11.8 uA at that crossing, where the branch
then stops at -86.0 ohm. In the CI run of commit 6872186 on a clean clone
both rows were met, every row of nandu_notch that held before still held,
and tuning_low at ff_hot was met too (1030.3 MHz). The core bench failed
in that run, because its DAC reader took the Q DAC's currents from unit
widths on IB; it now runs the cell (commit dddf0f5). The clean-clone CI run
of commit ce2a6b5 gave the same figures for nandu_notch, and nandu_core
ended SIGNOFF PASS.

What it costs: the law follows temperature and the resistor corner, not the
MIM corner or the process, which it cannot sense. So its ratio between
ff_hot and the slow, high-passive crossing is 1.24, where 1.36 would let
both keep spare range. ss_cold and ff_hot now trim at QCODE 15 (40.7 and
32.6 dB, against 37.9 and 34.8 dB before), with no code above the null, and
the -55 dBm tones give 31.3 and 31.9 dB there, against 37.6 and 35.6 dB;
the plan's 25 % of spare Q range is not met at those corners. The 20 uA that
the bias block still feeds into IB now only biases the PNP branch through
one of its 16 fingers.
