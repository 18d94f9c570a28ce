# nandu-notch

nandu-notch is an inductorless, tunable image-reject notch filter for the SKY130 receive path. It sits between the LNA and the mixer, passes the 947 MHz channel with gain, and after trim places a notch on the 1089 MHz image (71 MHz IF, high-side LO). The notch is a series resonance between a notch capacitor and a gyrator active inductor (the M5 to M10 topology of *A CMOS Monolithic Image-Reject Filter*, section 2.2), so the filter needs no spiral and is retuned at every corner through pins.

```
RFIN --Cin--> nandu_input ---- filt -------------------------------> nandu_buffer ---> OUT
 (50 ohm)     M1 + Re, M2 cascode,  |                                 (source follower)    (1 kohm || 250 fF)
              M3 source || M4 load  nandu_bank: CN + 2 units <- COARSE[1:0]
                                    |
                                    n1
                                    |
                                    nandu_gyrator: M5..M10, CQ (n1 to n4), CL (n3 to n1)
                                    M5 master  <- Vbias3 <- nandu_fdac <- FCODE[4:0]
                                    M8 gate    <- Vbias4 <- nandu_qdac <- QCODE[3:0]

IREF (10 uA) -> nandu_bias: IREF mirror -> input stage, gyrator, both DACs; IREF + constant-gm share -> buffer
```

The input stage, the bank and the gyrator form the core (`spice/nandu_core.spice`). The whole filter with bias, DACs and buffer is `spice/nandu_notch.spice`. Every leaf cell is an xschem schematic under `xschem/`, with the reason for each device size written beside it.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, -40 to 85 C |
| RFIN | input | From the LNA through 50 ohm, AC-coupled inside |
| OUT | output | To the mixer input (1 kohm in parallel with 250 fF), DC-coupled |
| IREF | input | 10 uA into the pin, constant over temperature. The pin sits 0.44 to 0.56 V below VDD at every supply |
| COARSE[1:0] | input | Notch capacitor bank, 0 gives the highest span |
| FCODE[4:0] | input | Frequency DAC, 0 gives the lowest notch |
| QCODE[3:0] | input | Q trim, 15 gives the highest Q |

Codes are static CMOS levels. There is no logic, clock or enable.

## Results

Every figure below comes from the schematic (the drawn core is not simulated yet), after the trim search at that corner. "Run" names the command that made the figure: `make test` is the CI run of this commit on a clean clone, and `make headroom` was run on the same netlists.

| Figure | Condition | Value | Limit | Status | Run |
|---|---|---|---|---|---|
| Rejection after trim, 1089 +/- 0.1 MHz | tt | 43.0 dB | at least 30 dB | met at tt | `make test` |
| Rejection after trim | ss_cold, ff_hot | no notch found | at least 30 dB | pending | `make test` |
| Rejection after trim | 10 mismatch samples at tt | 9 of 10 find no notch | at least 30 dB | pending | `make test` |
| Image tone below channel tone, two -40 dBm tones | tt | 7.2 dB | at least 30 dB | pending | `make test` |
| Image tone below channel tone, two -55 dBm tones | tt | 36.6 dB | at least 30 dB (own row) | met | `make test` |
| Gain at 947 MHz, RFIN to OUT | tt | 3.0 dB | at least 2 dB | met at tt | `make test` |
| Noise figure at 947 MHz | tt | 12.8 dB | at most 14 dB | met at tt | `make test` |
| Tuning range, all codes, QCODE 8 | tt | 960.9 to 1184.9 MHz | 1040 to 1140 MHz | met at tt | `make test` |
| Largest FCODE step, largest gap | tt | 2.90 MHz, 2.90 MHz | at most 3 MHz | met at tt | `make test` |
| Input 1 dB compression at 947 MHz | tt | -29.0 dBm | at least -32 dBm | met | `make test` |
| Output swing after the supply ramp, QCODE 15 | tt, ff_hot | 0.15 mV, 0.011 mV | at most 1 mV | pending at ss_cold | `make test` |
| Bias start-up after the 200 ns ramp | every corner | 100 % | 95 to 105 % | met | `make test` |
| Bias start-up after a 1 ms ramp | every corner | 100 % | 95 to 105 % (own row) | met | `make test` |
| Power, every code bit set | tt, 1.8 V | 12.9 mW | at most 20 mW | met | `make test` |
| Notch depth (stretch) | tt | 64.0 dB | at least 45 dB | met | `make test` |
| Noise figure (stretch) | tt | 12.8 dB | at most 10 dB | missed | `make test` |
| Least Vds - Vdsat (plan budget, stretch) | tt / ss_cold / ff_hot | -60 / -200 / -164 mV | at least 50 mV | missed | `make headroom` |

Rows marked pending stand in `signoff/pending`, which `make test` prints. The ss_cold and ff_hot corners do not trim yet: at ss_cold the gyrator's PMOS cascode is pushed into triode, and at ff_hot the notch sits near 1220 MHz.

The image ratio falls with the tone level, because the image current swings the gyrator's input and moves its transconductances. `make levels` recorded it at tt, with two equal tones after trim:

| Level of each tone | -60 dBm | -55 dBm | -50 dBm | -45 dBm | -40 dBm |
|---|---|---|---|---|---|
| Image below channel | 40.6 dB | 36.6 dB | 29.5 dB | 19.9 dB | 7.2 dB |

`make tmax` recorded that halving the largest transient step moves the -40 dBm figure by 0.03 dB.

The curves below are written by `make plots`.

![Trimmed response at tt](doc/response_tt.png)
![Tuning at tt](doc/tuning_tt.png)

## Using it

You need the SKY130 PDK under `PDK_ROOT`, xschem, ngspice (with its shared library), Python 3 with numpy and pytest, and `signoff`, the project's sign-off tool. The last line of every `signoff run` is its verdict, and only SIGNOFF PASS is signed off.

| Command | What it does |
|---|---|
| `make trim` | Netlists the cells, then trims the filter at tt and prints the codes, rejection, gain and noise figure |
| `make layout` | Draws the core in Magic (`build/layout/nandu_core.gds`) and writes its schematic netlist |
| `make test` | Runs the unit tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

Other targets record figures for the datasheet and gate nothing: `make headroom` (least Vds - Vdsat at each corner), `make spread` (f_s and R_s of the series branch at the tt trim codes over the corners, their crossings, single factors and mismatch, and the Q DAC reach), `make drift` (rejection and notch shift after trim at tt with VDD +/- 10 and 20 mV and +/- 3 C), `make tmax` (two-tone run at half the step), `make levels` (image ratio against tone level), `make bias-supply` (the IREF pin drop and the bias currents at 1.62, 1.8 and 1.98 V at each corner) and `make plots` (needs matplotlib). Their results are written under `runs/` or `doc/`.

## Layout

The core is drawn as one Magic cell, `nandu_core`, by `layout/nandu_core.tcl` from the kit's own device generators. The table at the top of the script holds every device's size and nets, one line each, and the floorplan below it places the devices in groups. The bias mirrors (MNB with MN10, M10R with MQF) are interdigitated between dummies. A device whose drain is a notch or gyrator node is not interleaved with its master or replica, because the shared straps of an interleaved group would run bias and replica nets alongside n1, n3 and n4. M5 with M5R, M10 with M10R, M7 with M7Q and M8 with M8Q are drawn as neighbouring groups instead, with a dummy at each outer end. c_n, the bank units, c_q and c_L share one MIM array inside a ring of dummies, with c_q and c_L at the end nearest the gyrator. The gyrator's bias capacitors sit with the other decoupling capacitors.

filt, n1, n3, n4 and the bank nodes run in a channel of their own between the array and the devices that drive them, and every other net of those devices leaves on the far side. Each device has its gate contacts at the end where its gate net leaves. M6 sits in its own p-well in deep n-well, tied to n1 by one row of taps, and the p-well is no larger than the diffusion and n-well rules allow. Every substrate tap is on VSS.

The extracted netlist (`signoff extract signoff/nandu_core.toml nandu_core`, written to `build/extracted/nandu_core.spice`) adds the wiring capacitance below to the notch and gyrator nodes, on top of the devices' own. The core measures 331.2 x 191.6 um.

| Node | Wiring capacitance | Largest parts |
|---|---|---|
| filt | 182 fF | M2, M3 and M4 contacts (to x, s3, VDD), 36 fF to VSS, 25 fF to n1 |
| n1 | 122 fF | M6 p-well and contacts 33 fF to VDD, M5 contacts 13 fF, 16 fF to VSS, 25 fF to filt, 15 fF to n3, 9 fF to n4 |
| n3 | 40 fF | M10 drain contacts 11 fF to g10 and VDD, M6 gate 6 fF to VDD, 5 fF to VSS, 15 fF to n1 |
| n4 | 24 fF | M7 contacts 5 fF to s7, 7 fF to VSS, 9 fF to n1 |

Most of what is left to VDD, g10, s5 and s7 lies between a device's contact stripes and its own gate and source, and grows with the device's width, not with the number of fingers. Drawing M6 with 10, 16 or 24 fingers instead of 20 moved n1's capacitance to VDD by less than 1 fF, so M6 keeps the schematic's 20.

Magic's extraction also puts 4.3 to 5.0 % of every MIM capacitor's model value between its plates, because it applies its metal 4 to metal 3 overlap rule under the top plate. The top plate shields metal 4 from metal 3 there, so this part is most likely counted twice. It makes up 23 fF of the 25 fF between filt and n1 (across c_n), 1.8 fF across c_L and 1.9 fF across c_q.

`signoff/nandu_core.toml` checks DRC and LVS of the drawn core against the three cell netlists under `spice/nandu_core.spice`, extracts its capacitance, and plants a floating dummy gate to show that LVS catches it. `make layout-png` redraws the picture below.

![Core layout](doc/nandu_core.png)

## How the trim works

The trim search runs in one ngspice session per corner or mismatch sample. It picks the coarse code whose span holds 1089 MHz with the most margin, searches FCODE for the notch nearest 1089 MHz, tries every QCODE at the FCODE predicted for it, and then re-centres FCODE and rescans QCODE within two steps until neither changes. A notch centre is an interior gain minimum at least 10 dB below the gain 20 MHz to each side. The search takes about 40 AC runs at tt.

## Open items

`signoff/pending` lists every row that is not met yet, with its best figure, and every part not built yet. At this commit the filter works at tt, but the gyrator detunes with -40 dBm tones (it holds 36.6 dB at -55 dBm), and at ss_cold and ff_hot the trim finds no notch. `doc/failures.rst` gives the cause of each, and `doc/design_review.rst` maps every review finding to its test or run.
