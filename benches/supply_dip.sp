* dapple-therm supply_dip bench
* ==============================================================================
* supply_dip.sp: VROK's response to a supply dip and a sag
* ==============================================================================
.include ../top/dapple_therm.spice
.param vdd=3.0 dvdd=1.2

* ---- AVDD ----
* Up from 0 V in 1 ms. A slow fall at 0.3 V/ms to 1.9 V and back gives this part's falling trip.
* Then a dip to 1.4 V for 3 us and a sag to 2.2 V for 30 us, each entered in 1 us, as a coin cell
* under a radio burst can give.
vavdd avdd 0 pwl(0 0 1m {vdd} 1.5m {vdd} {1.5m + (vdd - 1.9) / 0.3k} 1.9
+ {1.6m + (vdd - 1.9) / 0.3k} {vdd} 8m {vdd} 8.001m 1.4 8.004m 1.4 8.005m {vdd}
+ 8.5m {vdd} 8.501m 2.2 8.531m 2.2 8.532m {vdd} 8.8m {vdd})
vdvdd dvdd 0 pwl(0 0 5u {dvdd})

* ---- breakpoints ----
* Every microsecond while AVDD comes up from 0 V and from the slow fall's bottom (a 10 us step
* stopped a run in either), and every 0.1 us through each dip.
vgr1 gr1 0 pulse(0 1 0 0.9u 0.9u 0.1u 2u 500)
rgr1 gr1 0 1meg
vgr4 gr4 0 pulse(0 1 {1.5m + (vdd - 1.9) / 0.3k} 0.9u 0.9u 0.1u 2u 60)
rgr4 gr4 0 1meg
vgr2 gr2 0 pulse(0 1 7.999m 90n 90n 20n 200n 35)
rgr2 gr2 0 1meg
vgr3 gr3 0 pulse(0 1 8.499m 90n 90n 20n 200n 175)
rgr3 gr3 0 1meg

* ---- sequencer outputs, held ----
vbias bias_s 0 {dvdd}
vchop chop_s 0 0
vpre  pre_s  0 0
xbbias bias_d bias_s dvdd 0 sg13g2_buf_1
xbchop chop_d chop_s dvdd 0 sg13g2_buf_1
xbpre  pre_d  pre_s  dvdd 0 sg13g2_buf_1

* ---- chain and loads ----
xdut avdd dvdd 0 bias_d chop_d bias_d pre_d vrok_d vout vr vr vamp vamp dapple_chain
xcadc vout 0 cap_cmim w=36.5u l=36.5u
xbvrok vrok_l vrok_d dvdd 0 sg13g2_buf_1

.control
set wr_singlescale
set wr_vecnames
* The terminals of every kit transistor in the chain, found in the simulated netlist, for the
* junction figures of the dip and the sag (printed without a row: AVDD is below its range there)
shell python3 $ROOT/benches/junctions.py save . xdut supply_dip_junctions.cmd
source supply_dip_junctions.cmd
set filetype=binary
save v(avdd) v(vrok_d) v(dvdd) v(vout) v(vamp) v(vr) v(xdut.vrok) $junction_nodes
tran 1u 8.8m 0 10u
wrdata supply_dip.txt v(avdd) v(vrok_d) v(dvdd) v(vout) v(vamp) v(vr) v(xdut.vrok)
write supply_dip_junctions.raw $junction_nodes
.endc
.end
