# nandu-notch

nandu-notch is an inductorless, tunable image-reject notch filter for the SKY130 receive path. It sits between the LNA and the mixer, passes the 947 MHz channel with gain, and after trim places a notch on the 1089 MHz image (71 MHz IF, high-side LO). The notch is a series resonance between a notch capacitor and a gyrator active inductor (the M5 to M10 topology of *A CMOS Monolithic Image-Reject Filter*, section 2.2), so the filter needs no spiral and is retuned at every corner through pins.

```
RFIN --Cin--> nandu_input ---- filt -------------------------------> nandu_buffer ---> OUT
 (50 ohm)     M1 + Re, M2 cascode,  |                                 (source follower)    (1 kohm || 250 fF)
              M3 source || M4 load  nandu_bank: CN + 2 units <- COARSE[1:0]
                                    |
                                    n1
                                    |
                                    nandu_gyrator: M5 sink, M6 follower, M7, M8 cascode, M10 source,
                                    c_q and a MOS capacitor MV from n1 to n4
                                    M5 master  <- Vbias3 <- nandu_fdac <- FCODE[4:0]
                                    M8 gate    <- Vbias4 = replica of n1 + Vgs8, less the sink of nandu_qdac <- QCODE[3:0]
                                                  (full scale from its own Vbe / R generator)

IREF (10.5 uA) -> nandu_bias: IREF mirror -> 20 uA each to the input stage, gyrator, buffer and both DACs
                  (in the Q DAC it biases only the PNP of the Vbe / R generator)
```

The input stage, the bank and the gyrator form the core (`spice/nandu_core.spice`). The whole filter with bias, DACs and buffer is `spice/nandu_notch.spice`. Every leaf cell is an xschem schematic under `xschem/`, with the reason for each device size written beside it.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, -40 to 85 C |
| RFIN | input | From the LNA through 50 ohm, AC-coupled inside |
| OUT | output | To the mixer input (1 kohm in parallel with 250 fF), DC-coupled |
| IREF | input | 10.5 uA into the pin, constant over temperature (the recorded runs use 10 uA in parallel with 1 Mohm from VDD). The pin sits 0.44 to 0.56 V below VDD at every supply. Every row was run at this one current only. 10 uA into the pin (5 % low) fails the rejection row at ff_hot (7.8 dB, notch at 1071.7 MHz with FCODE and QCODE at their tops) and the tuning rows at tt (1034.8 to 1127.8 MHz, 12.2 MHz gap): one run of each outside CI on commit a1b472c, with the 1 Mohm taken out of the bench |
| COARSE[1:0] | input | Notch capacitor bank, 0 gives the highest span |
| FCODE[4:0] | input | Frequency DAC, 0 gives the lowest notch |
| QCODE[3:0] | input | Q trim, 15 gives the highest Q. The full scale is set inside by Vbe / R and falls with temperature and the high-resistor corner: 15.6 / 16.6 / 14.6 uA at tt / ss_cold / ff_hot on the schematic branch (`runs/q_reach.txt`) |

Codes are static CMOS levels. Every recorded run drives the code pins from ideal voltage sources. There is no logic, clock or enable.

## Results

The datasheet, `doc/datasheet.rst`, holds every figure at tt, ss_cold and ff_hot and over the ten mismatch samples, the trim codes, the curves, the spread over corners and crossings, and every open item with its best figure. Its tables are written by `make datasheet` from the records of one sign-off run and name that run.

In the clean-clone CI run of commit ce2a6b5, with the drawn core extracted and the bias block, the DACs and the buffer as schematics, the filter trims to 39.0 / 40.7 / 32.6 dB of rejection at tt / ss_cold / ff_hot and 38.3 to 51.5 dB over the ten samples, with 3.20 / 2.23 / 3.50 dB of gain and a 12.6 / 12.1 / 12.7 dB noise figure at 947 MHz. ss_cold and ff_hot trim at QCODE 15, the top of the Q DAC, so the plan's 25 % of spare Q range is not met there (doc/failures.rst). The supply ramp at QCODE 15 settles at every locked corner, at tt and 85 C at 1.8 and 1.98 V, with slow devices and high passives at 85 C at 1.62 and 1.98 V, and at the five crossings of `make crossings`. The open rows are the -40 dBm two-tone rows, tuning_high and tuning_gap at ff_hot, servo_peak, drift and rejection_temp_ends (typical devices at -40 and 85 C); `signoff/pending` gives the analysis of each. The core's own configuration, `signoff/nandu_core.toml`, ends SIGNOFF PASS.

The bias block is a mirror of the IREF pin with one PMOS master and five cascoded 20 uA outputs: 26 transistors, where the block had 53 and a resistor with its constant-gm generator, and 112.4 uA drawn from VDD at tt instead of 123.3 uA (`runs/bias_plain.txt`, which also holds its sizing table).

## Using it

You need the SKY130 PDK under `PDK_ROOT`, xschem, ngspice (with its shared library), OpenVAF, Python 3 with numpy and pytest, and `signoff`, the project's sign-off tool. The last line of every `signoff run` is its verdict, and only SIGNOFF PASS is signed off.

| Command | What it does |
|---|---|
| `make trim` | Netlists the cells, then trims the filter at tt and prints the codes, rejection, gain and noise figure |
| `make model` | Compiles the behavioural model (`build/model/nandu_notch.osdi`) |
| `make layout` | Draws the core in Magic (`build/layout/nandu_core.gds`) and writes its schematic netlist |
| `make test` | Runs the unit tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

Other targets record figures for the datasheet and gate nothing: `make map` (every code on the model at each corner), `make headroom` (least Vds - Vdsat at each corner), `make spread` (f_s and R_s of the series branch at the tt trim codes over the corners, their crossings, single factors and mismatch, and the Q DAC reach), `make crossings` (the trim, headroom, servo and ramp benches of the whole filter at each crossing), `make fz-compare CODES="C F Q"` (the notch at the tt trim codes with the core as schematic and as extracted), `make drift` (rejection and notch shift after trim at tt with VDD +/- 10 and 20 mV and +/- 3 C), `make tmax` (both two-tone levels and the compression point again at half their steps), `make levels` (image ratio against tone level), `make bias-supply` (the IREF pin drop and the bias currents at 1.62, 1.8 and 1.98 V at each corner), `make loss-hold` (I7 and I6 over the corners and against VDD, the R_s map at COARSE 0 and 3 and FCODE 0 and 31, and the Q current that nulls R_s with its 30 dB window, on the schematic series branch at the recorded trim codes), `make gyrator-master` (the I7 master loop that was tried against the diode master, with the same loss tables), `make temperature-law` (f_s of the series branch at COARSE 1, FCODE 8, QCODE 3 at both temperature ends and the locked corners, with probe currents that rise with temperature added to the gyrator's and the FDAC's bias, for the diode master and the loop), `make q-reach` (R_s of the series branch and M7's margin against an ideal Q current at the corners, at tt and 85 C and at the slow, hot crossings). Their results are written under `runs/`.

The datasheet is refreshed in three steps after `make test`: `make record` copies the figures and curves of that sign-off run to `runs/` with its commit (`RECORD_ARGS="--build DIR --commit HASH"` takes them from the build/signoff folder of a clean clone instead), `make datasheet` rewrites the datasheet's tables from them, and `make plots` (needs matplotlib, and the klayout module for the layout picture) redraws its curves under `doc/`.

## Layout

The core is drawn as one Magic cell, `nandu_core`, by `layout/nandu_core.tcl` from the kit's own device generators. The table at the top of the script holds every device's size and nets, one line each, and the floorplan below it places the devices in groups. The bias mirrors (MNB with MN10, M10R with MQF) are interdigitated between dummies. A device whose drain is a notch or gyrator node is not interleaved with its master or replica, because the shared straps of an interleaved group would run bias and replica nets alongside n1, n3 and n4. M5 with M5R, M10 with M10R, M7 with M7Q and M8 with M8Q are drawn as neighbouring groups instead, with a dummy at each outer end. c_n, the bank units and c_q share one MIM array inside a ring of dummies, with c_q at the end nearest the gyrator. The gyrator's bias capacitors sit with the other decoupling capacitors.

filt, n1, n3, n4 and the bank nodes run in a channel of their own between the array and the devices that drive them, and every other net of those devices leaves on the far side. Each device has its gate contacts at the end where its gate net leaves. M6 sits in its own p-well in deep n-well, tied to n1 by one row of taps, and the p-well is no larger than the diffusion and n-well rules allow. Every substrate tap is on VSS.

The extracted netlist (`signoff extract signoff/nandu_core.toml nandu_core`, written to `build/extracted/nandu_core.spice`) adds the wiring capacitance below to the notch and gyrator nodes, on top of the devices' own. The core measures 331.2 x 191.6 um.

| Node | Wiring capacitance | Largest parts |
|---|---|---|
| filt | 179 fF | 35 fF to VSS, 30 fF to VDD, 32 fF to x and 29 fF to s3 (M2, M3 and M4 contacts), 22 fF to n1 |
| n1 | 114 fF | 33 fF to VDD (M6 p-well and contacts), 22 fF to filt, 14 fF to VSS, 12 fF to n3, 8 fF to n4, 7 fF to s5 |
| n3 | 36 fF | 12 fF to n1, 11 fF to VDD and 6 fF to g10 (M10 drain contacts), 4 fF to VSS |
| n4 | 22 fF | 8 fF to n1, 7 fF to VSS, 5 fF to s7 (M7 contacts) |

At the tt trim codes (COARSE 1, FCODE 6) the notch of the whole filter lies 13.4 % lower with the core extracted than with its schematic, 1088.5 against 1257.5 MHz at QCODE 3 (`make fz-compare` on commit dd04fc4, `runs/fz_compare.txt`); the trim at each corner is run on the extracted core, so the codes absorb this shift.

Most of what is left to VDD, g10, s5 and s7 lies between a device's contact stripes and its own gate and source, and grows with the device's width, not with the number of fingers. Drawing M6 with 10, 16 or 24 fingers instead of 20 moved n1's capacitance to VDD by less than 1 fF, so M6 keeps the schematic's 20.

Magic's extraction also puts 4.3 to 5.0 % of every MIM capacitor's model value between its plates, because it applies its metal 4 to metal 3 overlap rule under the top plate. The top plate shields metal 4 from metal 3 there, so this part is most likely counted twice. By that ratio it makes up about 21 fF of the 22 fF between filt and n1 (across c_n) and about 1.5 fF of the 8 fF between n1 and n4 (across c_q).

`signoff/nandu_core.toml` checks DRC and LVS of the drawn core against the three cell netlists under `spice/nandu_core.spice`, extracts its capacitance, and plants a floating dummy gate to show that LVS catches it. `make layout-png` redraws the picture below.

![Core layout](doc/nandu_core.png)

## The model

`models/nandu_notch.va` is the filter's behavioural model, in Verilog-A for OpenVAF with `ddt` as its only analog operator. `make model` compiles it into `build/model/nandu_notch.osdi`. It is the small-signal circuit of *A CMOS Monolithic Image-Reject Filter*: the input stage and the load at filt of section 2.3 (Fig. 5), the bank at the COARSE code, the active inductor of section 2.2 (Fig. 3) with M8's source node n4 kept, and the buffer. Currents leaving each node:

| Node | Equation |
|---|---|
| filt | gm_in v(rfin) + v(filt) / r_l + c_p dv(filt)/dt + g_f v(filt) + c_f dv(filt)/dt + bank current |
| bank, filt to n1 | c_n in series with r_n, beside g_n |
| n1 | gm6 (v(n1) - v(n3)) + g_1 v(n1) + c_1 dv(n1)/dt + c_q d(v(n1) - v(n4))/dt + g_sw v(n1) + c_sw dv(n1)/dt |
| n4 | gm7 v(n1) + gm8 v(n4) + c_4 dv(n4)/dt + c_q d(v(n4) - v(n1))/dt |
| n3 | -gm8 v(n4) + g_3 v(n3) + c_n3 dv(n3)/dt |
| out | a_buf v(filt) / (1 + s tau_buf) |

Equation (1) of the paper, the gyrator as a biquad, is this circuit with n4 dropped; it misfits the extracted gyrator by up to 11 % (`doc/failures.rst`). The inductance is c_n3 / (gm6 gm7), and the loss null comes from c_q feeding n4, whose current M8 passes to n3. g_1 and g_3 are the net conductances at n1 and n3 that remain once the gm terms and the capacitances are fitted. They are fitted values, not device conductances: at tt g_1 reads about -14 mS beside a gm6 of about 19 mS (model bench log of the CI run of commit add2b71).

Its parameters come from 11 AC runs (11 points each, 850 to 1350 MHz) of the extracted core at its ports FILT and N1, made in the bench's own deck. In the filter's benches that is the whole filter, with a current source on its n1 node, so that the bias cell and the DACs set every current as in use and a mismatch sample's core is the one fitted. The core's bench fits the core alone with its bench current sources.

| Runs | COARSE, FCODE, QCODE | Drive | Gives |
|---|---|---|---|
| 1, 2 | 0, 16, 8 | RFIN, then a current into N1 | the input stage (Y11 + Y12), the bank (-Y12) and the gyrator (Y22 + Y12), the current that RFIN puts into filt; gm_in, r_l, c_p, a_buf, tau_buf, the bank at COARSE 0 |
| 3 to 5 | 1 to 3, 16, 8 | RFIN | the bank at that code and what the code adds at filt and at n1, the input stage and the gyrator known |
| 6, 7 | 0, 0 and 31, 8 | RFIN | the gyrator along FCODE |
| 8 to 11 | 0, 16, and each of 0, 4, 12 and 15 | RFIN | the gyrator along QCODE |

At each gyrator setting gm6, gm7 and gm8 are read from the run's operating point (every finger of M6, M7 and M8 in the extracted netlist), and c_1, c_q, c_4, c_n3, g_1 and g_3 follow exactly from the six coefficients of a third-order fit to the gyrator's admittance. Between the fitted settings each value is interpolated, quadratic along FCODE and piecewise cubic along QCODE, and the two are added. Every change that a COARSE code makes, on switches included, is booked to the bank, so the model holds at all four COARSE codes.

The `model` bench fits the model, maps it, runs the trim search, and compares the notch centre of the model with the filter's at the trim's codes and at 16 more: every COARSE code at FCODE 4, 12 and 24, which lie between the fitted FCODEs, at the QCODE of its deepest notch on the model, and FCODE 12 again at the QCODE furthest from it that still holds a 25 dB notch. It prints the largest error as centre_error_pct and fails when a COARSE code has no compared code. `make map` maps every code (4 x 32 x 16) on the model at each corner and writes the notch centre and depth below the 947 MHz gain, or none, to `runs/map_tt.csv`, `runs/map_ss_cold.csv` and `runs/map_ff_hot.csv`.

## How the trim works

Every bench that needs trimmed codes (trim, tune, twotone, linearity, drift, and the core's bench) fits its own model at its corner and sample, and nothing is shared between benches. The model's map is one ngspice batch of 2048 model instances: a sweep from 850 to 1350 MHz at 1 MHz gives each code's notch, and sweeps from 1040 to 1140 MHz at 0.25 MHz and 915 to 980 MHz at 0.5 MHz give its rejection. The candidates are the codes whose notch on the model lies within 3 % of 1089 MHz.

The refinement then runs the whole filter on transistors at the candidate that the model ranks best. Each run is one AC sweep from 945 to 1135 MHz at 0.1 MHz, which holds the 947 MHz gain, the image window on its own points and a notch within 26 MHz of the image. The ratio of the measured notch to the model's scales the model's frequencies near those codes, and the next run goes to the best codes of the corrected model. The search stops when the corrected model's best codes have been measured and a run has reached 35 dB, or after five runs, and keeps the measured codes of the largest rejection that show a notch. It fails when the model shows no code near the image, when a run puts the notch more than 2 % from the model's (the model row allows 1 %), and when no run shows a notch. The trim bench prints the model's rejection at the chosen codes beside the measured one, and the number of transistor runs. In the clean-clone CI run of commit 1efcb13 the search used 1, 1 and 5 transistor runs at tt, ss_cold and ff_hot, and 1, 2, 1, 2, 1, 1, 1, 1, 1 and 2 in mismatch samples 1 to 10; the model's rejection at the chosen codes lay 0.5, 0.2 and 0.2 dB from the measured one at the three corners. Where a corner ends below 35 dB (ff_hot at 34.8 dB), all five runs are spent.

From scratch, Newton does not converge on the filter because of the bias block's self-biased IREF loop, so each session solves its deck once from scratch and then starts every operating point from nodesets on the block's seven loop nodes (`nandu.bench.Filter`). At tt Newton then converges alone at nearly every code, and at ss_cold and ff_hot it still ends in gmin stepping. `scripts/op_paths.py` found the same notch centre, to 0.001 MHz, from scratch and from the loop nodes at every code it ran (`runs/op_paths_*.txt`, commit 38bb6b6, with the ten loop nodes of the earlier bias block); it has not been run again with the plain block. Nodesets on every node are not used, because they moved the AC notch at some codes although the operating point stayed within 11 uV (`doc/failures.rst`).

## Open items

`signoff/pending` lists every row that is not met yet, with its best figure, and the crossed corners. `doc/failures.rst` gives the cause of each miss and the attempts recorded against it, and `doc/design_review.rst` maps every review finding to its test or run.

CI took 21 min 42 s on 8 cores in the clean-clone run of commit ce2a6b5 (156 min of processor time, of which the 28 supply ramps of the four stability rows, each now run for 2.4 us, took 81 min), and 7 min 38 s for commit 1efcb13, with 16 ramps of 2 us, against 22 min 52 s for commit 4a46ede (27 min 37 s for commit d44d45b, with other benches running beside it). For commit add2b71 it took 23 min 41 s, and for commit e1fd660, whose benches shared one trim search at each corner, 19 minutes in the clean-clone run of the design review (section 'Review of the landed corners and core'). Each bench fits its own model and runs its own search. In the run of commit 1efcb13 the longest were the two-tone benches (4.4 to 4.5 minutes at tt and ff_hot) and the tune maps (128 AC runs of the filter each, 2 minutes at ss_cold and 3.8 at ff_hot with their trims), each timed from its first file to the end of its bench log.
