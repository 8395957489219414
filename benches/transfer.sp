* transfer: the analog chain's output against temperature, choppers held in phase A, then B
*
* A DC sweep from -20 to 85 C in 1 C steps of dapple_chain (bandgap, start-up, chopper amplifier,
* ripple filter, level shifters), enabled and with the filter in its normal (not precharge)
* state, loaded by the 2 pF ADC input. The chopper clock is held through ls_up and chop_clk: CK low
* holds phase A, CK high phase B; the mean of the two is the chopped output. Each sweep starts at
* 25 C and steps outwards (up to 85 C, then down to -20 C), each point from the last: a cold
* operating point found from nothing did not converge. benches/transfer.py fits the line and
* prints slope_mv_per_c, dev_c (25..45 C), dev_full_c (-20..85 C) and err25_c.
.include ../top/dapple_therm.spice
.param vdd=3.0 dvdd=1.2 phase_b=0

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
* The sequencer's outputs, held: at DVDD level through the stdcell buffers that drive the shifters.
vbias bias_s 0 {dvdd}
vchop chop_s 0 {dvdd*phase_b}
vfilt filt_s 0 {dvdd}
vpre  pre_s  0 0
xbbias bias_d bias_s dvdd 0 sg13g2_buf_1
xbchop chop_d chop_s dvdd 0 sg13g2_buf_1
xbfilt filt_d filt_s dvdd 0 sg13g2_buf_1
xbpre  pre_d  pre_s  dvdd 0 sg13g2_buf_1
xdut avdd dvdd 0 bias_d chop_d filt_d pre_d vrok_d vout vr vr vamp vamp dapple_chain
* Loads: the ADC's 2 pF sampling input on VOUT; the sequencer's input buffer on VROK.
xcadc vout 0 cap_cmim w=36.5u l=36.5u
xbvrok vrok_l vrok_d dvdd 0 sg13g2_buf_1

.control
set wr_singlescale
set wr_vecnames
dc temp 25 85 1
wrdata transfer_a_up.txt v(vout) v(vr) v(xdut.vp) v(xdut.vs) v(vamp)
dc temp 25 -20 -1
wrdata transfer_a_down.txt v(vout) v(vr) v(xdut.vp) v(xdut.vs) v(vamp)
alterparam phase_b=1
reset
dc temp 25 85 1
wrdata transfer_b_up.txt v(vout) v(vr) v(xdut.vp) v(xdut.vs) v(vamp)
dc temp 25 -20 -1
wrdata transfer_b_down.txt v(vout) v(vr) v(xdut.vp) v(xdut.vs) v(vamp)
.endc
.end
