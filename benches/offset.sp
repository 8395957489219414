* offset: the chopper amplifier's residual input-referred offset, chopping, with its neighbours
*
* dapple_chain as in a reading (bandgap, start-up, chopper amplifier, filter, 2 pF ADC input),
* the chopper clock from the patch's CLK through a stdcell buffer, ls_up and chop_clk (design
* review F11). The residual offset is the input-referred error of the whole amplifier around the
* ideal transfer, with the mean of every node over whole chopper periods:
*     vos = (VFB + G*VS) / (1 + G) - beta*VR
* where VFB is the top of Rc, and G = Rc/Rd and beta = VP/VR are read from the same circuit's
* held-phase operating point, the transient's first point (CLK starts at 10 us; no chopper current
* flows before). By Kirchhoff at the - input this is
* -(VP - VN) plus the chopper's mean input current into VN times Rc||Rd, plus the effect of its
* current into VP through the divider: it sees charge injection, not only the differential input.
* Two output levels in each run: a kit resistor RX between the amplifier's output VAMP and VFB
* (small, then large) moves VAMP while the feedback sees VFB; the offset is the intercept at
* VAMP = VN, where the output stage holds no level (design review F10). CLK runs at both limits
* of the duty that the datasheet allows (50 % +- 0.05 %): each limit gives its own intercept.
* benches/offset.py prints vos_uv, the larger of the two in size, with its sign, and from PH1, PH2
* and PO what chop_clk does to the duty and its non-overlap gap (design review F11).
.include ../top/dapple_therm.spice
.include chop_grid.inc
.param vdd=3.0 dvdd=1.2 duty=0.5 lx=1u

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vbias bias_s 0 {dvdd}
* PRE shorts the ripple filter's resistors until 40 us, three periods into chopping (a reading
* releases it as chopping starts): the filter then starts at the chopped level. Released with
* CLK, the filter's 35 us tail still moved the mean of the last 8 periods by 2.2 uV on one
* sample (design notes, chopamp layout 6).
vpre  pre_s  0 pwl(0 {dvdd} 40u {dvdd} 40.002u 0)
* CLK: 100 kHz from 10 us, held low (phase A) before, 2 ns edges.
vck   chop_s 0 pulse(0 {dvdd} 10u 2n 2n {duty*10u-2n} 10u)
xgrid 0 chop_grid first=10u period=10u duty={duty}
xbbias bias_d bias_s dvdd 0 sg13g2_buf_1
xbchop chop_d chop_s dvdd 0 sg13g2_buf_1
xbpre  pre_d  pre_s  dvdd 0 sg13g2_buf_1
xdut avdd dvdd 0 bias_d chop_d bias_d pre_d vrok_d vout vr vr vamp vfb dapple_chain
xrx vamp vfb 0 rhigh w=1u l={lx} b=0 m=1
xcadc vout 0 cap_cmim w=36.5u l=36.5u
xbvrok vrok_l vrok_d dvdd 0 sg13g2_buf_1

.control
set wr_singlescale
set wr_vecnames
* only the vectors that the post script reads
save v(vfb) v(xdut.vs) v(vr) v(xdut.xamp.vn) v(vamp) v(xdut.vp) v(xdut.ph1) v(xdut.ph2) v(xdut.po)
echo "run duty lx" > offset_runs.txt
let run = 0
foreach dutyv 0.4995 0.5005
  foreach lxv 1u 300u
    alterparam duty=$dutyv
    alterparam lx=$lxv
    reset
    tran 20n 160u 0 0.1u
    let run = run + 1
    set n = "$&run"
    echo "$n $dutyv $lxv" >> offset_runs.txt
    wrdata offset_{$n}.txt v(vfb) v(xdut.vs) v(vr) v(xdut.xamp.vn) v(vamp) v(xdut.vp) v(xdut.ph1) v(xdut.ph2) v(xdut.po)
  end
end
.endc
.end
