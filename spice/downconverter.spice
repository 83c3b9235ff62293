* Ku-band receiver second-conversion channel, 2.45 GHz IF to I/Q baseband

.subckt downconverter RF_IN LO_P LO_N IBIAS GAIN1 GAIN0 TEST STROBE RESET_N I_P I_N Q_P Q_N VDD VSS

* BIAS
xbias IBIAS ib_bal ib_mixi ib_mixq ib_vgai ib_vgaq VDD VSS bias

* RF PATH
xbalun RF_IN bal_p bal_n ib_bal VDD VSS balun
xmixi bal_p bal_n loi_p loi_n mix_i_p mix_i_n ib_mixi VDD VSS mixer
xmixq bal_p bal_n loq_p loq_n mix_q_p mix_q_n ib_mixq VDD VSS mixer

* LO QUADRATURE
* Q leads I at the switch gates, so an IF above the LO comes out with Q lagging I
xlo LO_P LO_N TEST loi_p loi_n loq_p loq_n VDD VSS lo_quadrature

* GAIN CODE
* The sequencer's count drives the VGAs in test mode, GAIN1 and GAIN0 otherwise
xseq STROBE RESET_N TEST GAIN1 GAIN0 code1 code0 VDD VSS gain_sequencer

* BASEBAND
xvgai mix_i_p mix_i_n I_P I_N code1 code0 ib_vgai VDD VSS vga
xvgaq mix_q_p mix_q_n Q_P Q_N code1 code0 ib_vgaq VDD VSS vga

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
cwcode1 code1 VSS 10f
cwcode0 code0 VSS 10f
* mixer to VGA, about 50 um each
cwmix_i_p mix_i_p VSS 5f
cwmix_i_n mix_i_n VSS 5f
cwmix_q_p mix_q_p VSS 5f
cwmix_q_n mix_q_n VSS 5f
.ends downconverter
