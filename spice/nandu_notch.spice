* nandu-notch filter

* Bias, DAC and buffer wires are estimated as in the core, from the planned
* placement around it.
.subckt nandu_notch VDD VSS RFIN OUT IREF COARSE0 COARSE1 FCODE0 FCODE1 FCODE2 FCODE3 FCODE4
+ QCODE0 QCODE1 QCODE2 QCODE3
xbias VDD VSS IREF ib_in ib_buf ib_gyr ib_fdac ib_qdac nandu_bias
xcore VDD VSS RFIN filt n1 COARSE0 COARSE1 ib_in ib_gyr vbias3 vbias4 nandu_core
xfdac VDD VSS ib_fdac FCODE0 FCODE1 FCODE2 FCODE3 FCODE4 vbias3 nandu_fdac
xqdac VDD VSS ib_qdac QCODE0 QCODE1 QCODE2 QCODE3 vbias4 nandu_qdac
xbuffer VDD VSS filt OUT ib_buf nandu_buffer

* bias currents: 200 um each from the bias block to the masters
cwire_ib_in ib_in VSS 20f
cwire_ib_gyr ib_gyr VSS 20f
cwire_ib_buf ib_buf VSS 20f
cwire_ib_fdac ib_fdac VSS 20f
cwire_ib_qdac ib_qdac VSS 20f
* DAC outputs: 100 um into the gyrator masters
cwire_vbias3 vbias3 VSS 10f
cwire_vbias4 vbias4 VSS 10f
* out: 50 um from the follower to the pin
cwire_out OUT VSS 5f
.ends nandu_notch
