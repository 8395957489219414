* ==============================================================================
* dapple_therm.spice: macro top level and its analog chain
* ==============================================================================

* ==============================================================================
* dapple_chain: analog chain with its level shifters
* ==============================================================================
* The benches of single figures drive the chain directly, through stdcell buffers. Its last four
* ports are the two loops' joints, bgr_core's amplifier output VRA with VR and chopamp's output
* VAMP with its feedback tap VFB. dapple_therm joins each pair, and the loop benches break the
* loops there.
.subckt dapple_chain AVDD DVDD VSS bias_d chop_d filt_d pre_d vrok_d VOUT VRA VR VAMP VFB

* ---- level shifters: DVDD -> AVDD (with the DVDD-present sense), AVDD -> DVDD ----
xls_bias AVDD VSS DVDD bias_d EN  ENB   ls_up
xls_chop AVDD VSS DVDD chop_d CK  CKB   ls_up
xls_filt AVDD VSS DVDD filt_d FEN FENB  ls_up
xls_pre  AVDD VSS DVDD pre_d  PRE PREB  ls_up
xls_vrok DVDD VSS VROK vrok_d ls_dn

* ---- analog blocks, AVDD domain ----
xsu  AVDD VSS EN ENB VR SU VROK VAMP IB startup
xbg  AVDD VSS EN ENB SU VRA VR VP VS IB bgr_core
xck  AVDD VSS CK PH1 PH1B PH2 PH2B PO POB chop_clk
xamp AVDD VSS EN ENB VP VS VAMP VFB IB PH1 PH1B PH2 PH2B PO POB chopamp
xflt AVDD VSS FEN FENB PRE VAMP VOUT rcfilt

* ---- estimated wire loads ----
* The kit's cparasitic on each net between blocks, estimated from a floorplan of about
* 350 x 400 um as 0.1 fF/um of Metal2 over substrate plus the receiving pins.
xw_vr   VR   VSS cparasitic c=40f
xw_vp   VP   VSS cparasitic c=30f
xw_vs   VS   VSS cparasitic c=30f
xw_ib   IB   VSS cparasitic c=20f
xw_su   SU   VSS cparasitic c=15f
xw_vrok VROK VSS cparasitic c=15f
xw_en   EN   VSS cparasitic c=40f
xw_enb  ENB  VSS cparasitic c=40f
xw_ck   CK   VSS cparasitic c=20f
xw_ph1  PH1  VSS cparasitic c=30f
xw_ph1b PH1B VSS cparasitic c=30f
xw_ph2  PH2  VSS cparasitic c=30f
xw_ph2b PH2B VSS cparasitic c=30f
xw_po   PO   VSS cparasitic c=30f
xw_pob  POB  VSS cparasitic c=30f
xw_vamp VAMP VSS cparasitic c=40f
xw_vout VOUT VSS cparasitic c=60f
xw_fen  FEN  VSS cparasitic c=20f
xw_pre  PRE  VSS cparasitic c=20f
.ends dapple_chain

* ==============================================================================
* dapple_therm: sequencer, pin buffers and the chain
* ==============================================================================
.subckt dapple_therm AVDD DVDD VSS PD CLK READY VOUT

* ---- DVDD domain: pins, sequencer, buffers ----
* dapple_seq runs in Icarus through ngspice's d_cosim, from build/sim/dapple_seq.vvp, which make
* builds. signoff sets $ROOT to the project's root. Every signal between the sequencer and the
* pins or the analog blocks passes a kit stdcell buffer on DVDD.
xbin_pd  pd_b  PD  DVDD VSS sg13g2_buf_1
xbin_ck  clk_b CLK DVDD VSS sg13g2_buf_1
aadc [clk_b pd_b vrok_d] [dclk dpd dvrok] seq_in
aseq [dclk dpd dvrok] [dbias dchop dfilt dpre drdy] null seq_rtl
adac [dbias dchop dfilt dpre drdy] [bias_q chop_q filt_q pre_q rdy_q] seq_out
xbo_bias bias_d bias_q DVDD VSS sg13g2_buf_1
xbo_chop chop_d chop_q DVDD VSS sg13g2_buf_1
xbo_filt filt_d filt_q DVDD VSS sg13g2_buf_1
xbo_pre  pre_d  pre_q  DVDD VSS sg13g2_buf_1
xbo_rdy  READY  rdy_q  DVDD VSS sg13g2_buf_2
* Give adc_bridge one switching threshold at half DVDD, as a CMOS input has. With two, it passes
* 'unknown' while an edge crosses the band, and Verilog counts 0->x and x->1 as two rising
* edges, so every flop clocked twice per CLK edge.
.model seq_in adc_bridge in_low={0.5*dvdd} in_high={0.5*dvdd} rise_delay=50p fall_delay=50p
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/sim/dapple_seq.vvp"]
* Output edges of about 100 ps, the stdcell library's typical clock-to-q at 1.2 V.
.model seq_out dac_bridge out_low=0 out_high={dvdd} t_rise=100p t_fall=100p input_load=1f
xchain AVDD DVDD VSS bias_d chop_d filt_d pre_d vrok_d VOUT VR VR VAMP VAMP dapple_chain
.ends dapple_therm
