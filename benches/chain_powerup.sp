* dapple-therm chain_powerup deck
* ==============================================================================
* chain_powerup.sp: the chain of the transfer bench powered up; its node voltages
* at the end (wrnodev) are a start for an operating point that failed
* ==============================================================================
* A plain operating point of the chain fails at a scattered point or two (gmin stepping, source
* stepping and ngspice's transient fallback, which stops at the core's npn13G2): transfer at tt, -5 C, phase A in the CI run of 2026-12-27 11:12 (design
* notes, integration 49). transfer_run.py retries such a point alone, first from these node
* voltages as .nodeset. The supplies ramp from 0 V as at a wake. Phase A, at the corner's
* temperature.

* ---- supplies, ramped from 0 V as at a wake ----
vavdd avdd 0 pwl(0 0 20u {vdd})
vdvdd dvdd 0 pwl(0 0 20u {dvdd})

* ---- sequencer outputs, held in phase A ----
vbias bias_s 0 {dvdd}
vchop chop_s 0 0
vfilt filt_s 0 {dvdd}
vpre  pre_s  0 0
xbbias bias_d bias_s dvdd 0 sg13g2_buf_1
xbchop chop_d chop_s dvdd 0 sg13g2_buf_1
xbfilt filt_d filt_s dvdd 0 sg13g2_buf_1
xbpre  pre_d  pre_s  dvdd 0 sg13g2_buf_1

* ---- chain and loads, as in transfer.sp ----
xdut avdd dvdd 0 bias_d chop_d filt_d pre_d vrok_d vout vr vr vamp vamp dapple_chain
xcadc vout 0 cap_cmim w=36.5u l=36.5u
xbvrok vrok_l vrok_d dvdd 0 sg13g2_buf_1

.control
* 300 us: the core starts within 140 us at slow, -20 C (startup bench), and a nodeset only has
* to put Newton near the started state; the operating point settles the filter itself.
tran 0.2u 300u uic
wrnodev chain_powerup_nodes.txt
.endc
.end
