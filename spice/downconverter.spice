* Ku-band receiver second-conversion channel, 2.45 GHz IF to I/Q baseband

* ANALOG CHANNEL
* Everything but the logic and its pin cells, so that block benches can drive the gain and trim codes
.subckt channel RF_IN LO_P LO_N IBIAS TEST CODE1 CODE0
+ TRIM_I6 TRIM_I5 TRIM_I4 TRIM_I3 TRIM_I2 TRIM_I1 TRIM_I0
+ TRIM_Q6 TRIM_Q5 TRIM_Q4 TRIM_Q3 TRIM_Q2 TRIM_Q1 TRIM_Q0
+ CLK RESET_N COMP_I COMP_Q I_P I_N Q_P Q_N VDD VSS

* BIAS
xbias IBIAS ib_bal ib_mixi ib_mixq ib_vgai ib_vgaq ib_daci ib_dacq VDD VSS bias

* RF PATH
xbalun RF_IN bal_p bal_n ib_bal VDD VSS balun
xmixi bal_p bal_n loi_p loi_n mix_i_p mix_i_n ib_mixi VDD VSS mixer
xmixq bal_p bal_n loq_p loq_n mix_q_p mix_q_n ib_mixq VDD VSS mixer

* LO QUADRATURE
* Q leads I at the switch gates, so an IF above the LO comes out with Q lagging I
xlo LO_P LO_N TEST loi_p loi_n loq_p loq_n VDD VSS lo_quadrature

* BASEBAND
xvgai mix_i_p mix_i_n I_P I_N CODE1 CODE0 ib_vgai VDD VSS vga
xvgaq mix_q_p mix_q_n Q_P Q_N CODE1 CODE0 ib_vgaq VDD VSS vga

* OFFSET TRIM AND COMPARATORS
xdaci mix_i_p mix_i_n I_P I_N CLK RESET_N TRIM_I6 TRIM_I5 TRIM_I4 TRIM_I3 TRIM_I2 TRIM_I1 TRIM_I0 COMP_I ib_daci VDD VSS
+ offset_dac
xdacq mix_q_p mix_q_n Q_P Q_N CLK RESET_N TRIM_Q6 TRIM_Q5 TRIM_Q4 TRIM_Q3 TRIM_Q2 TRIM_Q1 TRIM_Q0 COMP_Q ib_dacq VDD VSS
+ offset_dac

* WIRE ESTIMATES
* balun to both mixers, about 150 um each
cwbal_p bal_p VSS 15f
cwbal_n bal_n VSS 15f
* LO rails, about 100 um each
cwloi_p loi_p VSS 10f
cwloi_n loi_n VSS 10f
cwloq_p loq_p VSS 10f
cwloq_n loq_n VSS 10f
* gain code to both VGAs, about 150 um each
cwcode1 CODE1 VSS 10f
cwcode0 CODE0 VSS 10f
* mixer to VGA and trim, about 50 um each
cwmix_i_p mix_i_p VSS 5f
cwmix_i_n mix_i_n VSS 5f
cwmix_q_p mix_q_p VSS 5f
cwmix_q_n mix_q_n VSS 5f
* trim codes and comparator decisions from the logic, about 100 um each
cwtrim_i6 TRIM_I6 VSS 7f
cwtrim_i5 TRIM_I5 VSS 7f
cwtrim_i4 TRIM_I4 VSS 7f
cwtrim_i3 TRIM_I3 VSS 7f
cwtrim_i2 TRIM_I2 VSS 7f
cwtrim_i1 TRIM_I1 VSS 7f
cwtrim_i0 TRIM_I0 VSS 7f
cwtrim_q6 TRIM_Q6 VSS 7f
cwtrim_q5 TRIM_Q5 VSS 7f
cwtrim_q4 TRIM_Q4 VSS 7f
cwtrim_q3 TRIM_Q3 VSS 7f
cwtrim_q2 TRIM_Q2 VSS 7f
cwtrim_q1 TRIM_Q1 VSS 7f
cwtrim_q0 TRIM_Q0 VSS 7f
cwcomp_i COMP_I VSS 7f
cwcomp_q COMP_Q VSS 7f
* strobe to both comparators, about 300 um
cwclk CLK VSS 20f
.ends channel

* WHOLE CHANNEL
.subckt downconverter RF_IN LO_P LO_N IBIAS GAIN1 GAIN0 TEST STROBE RESET_N CAL I_P I_N Q_P Q_N VDD VSS

xanalog RF_IN LO_P LO_N IBIAS TEST code1 code0
+ trim_i6 trim_i5 trim_i4 trim_i3 trim_i2 trim_i1 trim_i0
+ trim_q6 trim_q5 trim_q4 trim_q3 trim_q2 trim_q1 trim_q0
+ strobe_in reset_in comp_i comp_q I_P I_N Q_P Q_N VDD VSS channel

* LOGIC PINS
* TEST and CAL only select and enable, but they enter through Schmitt triggers too, so that a tester's
* slow edge draws no crossover current in the cells and the constraints take one edge rate for every pin.
* The LO holds still take TEST from the pin.
xpin_strobe STROBE strobe_in VDD VSS pin_schmitt
xpin_reset RESET_N reset_in VDD VSS pin_schmitt
xpin_test TEST test_in VDD VSS pin_schmitt
xpin_cal CAL cal_in VDD VSS pin_schmitt

* GAIN CODE AND OFFSET SEARCH
* The sequencer's count drives the VGAs in test mode, GAIN1 and GAIN0 otherwise
xseq strobe_in reset_in test_in cal_in GAIN1 GAIN0 comp_i comp_q code1 code0
+ trim_i6 trim_i5 trim_i4 trim_i3 trim_i2 trim_i1 trim_i0
+ trim_q6 trim_q5 trim_q4 trim_q3 trim_q2 trim_q1 trim_q0 VDD VSS gain_sequencer
.ends downconverter
