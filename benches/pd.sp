* pd: analog supply current in power-down, from a transient, in the ways power-down is entered
*
* The whole macro with its sequencer through one run of 4.9 ms:
*   0      AVDD ramps 0 -> vdd in 100 us with DVDD absent           window W1  0.6-0.9 ms
*   1.0 ms DVDD comes up, PD held high (as the datasheet requires)   window W2  1.6-1.9 ms
*   2.0 ms PD falls: a reading; READY rises near 2.8 ms
*   3.3 ms DVDD falls during the reading (design review F8)        window W3  3.6-3.9 ms
*   4.0 ms DVDD returns with PD high                                 window W4  4.6-4.9 ms
* PD and CLK come from the patch's stdcell drivers, which fall with DVDD: their supply dvdd_p
* copies DVDD's voltage through edvp, so that i(vdvdd) is the macro's DVDD pin alone.
* benches/pd.py prints i_avdd_na, the worst mean AVDD current of the four windows, and i_dvdd_na,
* the worst mean current into the macro's DVDD pin with DVDD up (W2, W4: its pin buffers and
* ls_dn; the sequencer's own flops run in Icarus and have no leakage in this run). It prints
* nothing if READY did not rise in the reading.
.include ../top/dapple_therm.spice
.param vdd=3.0 dvdd=1.2

vavdd avdd 0 pwl(0 0 100u {vdd})
vdvdd dvdd 0 pwl(0 0 1.0m 0 1.01m {dvdd} 3.3m {dvdd} 3.301m 0 4.0m 0 4.01m {dvdd})
vpd pd_s 0 pwl(0 {dvdd} 2.0m {dvdd} 2.0001m 0 3.8m 0 3.8001m {dvdd})
edvp dvdd_p 0 dvdd 0 1
xdpd pd pd_s dvdd_p 0 sg13g2_buf_2
vck ck_s 0 pulse(0 {dvdd} 5u 2n 2n 4.998u 10u)
xdck clk ck_s dvdd_p 0 sg13g2_buf_2
xdut avdd dvdd 0 pd clk ready vout dapple_therm
xcadc vout 0 cap_cmim w=36.5u l=36.5u
xbrdy rdy_l ready dvdd_p 0 sg13g2_buf_1

.control
set wr_singlescale
set wr_vecnames
* only the vectors that the post script reads (memory: the whole macro has ~2500 nodes)
save i(vavdd) i(vdvdd) v(ready) v(dvdd)
tran 20n 4.9m 0 1u
wrdata pd.txt i(vavdd) i(vdvdd) v(ready) v(dvdd)
.endc
.end
