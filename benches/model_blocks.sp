* dapple-therm model_blocks bench
* ==============================================================================
* model_blocks.sp: the transfer model's blocks at each temperature
* ==============================================================================
.param phase_b=0 delta=10m gain=12.5

* ---- supplies and enables ----
vavdd avdd 0 dc {vdd} ac 1
ven   en   0 {vdd}
venb  enb  0 0

* ---- bandgap core with its start-up ----
* VS carries only RS and QS here: the model adds Rd's current.
xsu avdd 0 en enb vr su vrok vamp1 ib startup
xbg avdd 0 en enb su vr vr vp vs ib bgr_core
vib ib ib1 0

* ---- current probes ----
* A copy of a core resistor unit, its ends driven by copies of the unit's two nodes, carries the
* unit's current without touching the core.
ers_top prs_top 0 xbg.rs_4 0 1
ers_bot prs_bot 0 vs 0 1
vprs    prs_top prs_mid 0
xprs    prs_mid prs_bot 0 rhigh w=2.000e-6 l=62.900e-6 m=1 b=0
era_top pra_top 0 xbg.ra_4 0 1
era_bot pra_bot 0 xbg.na 0 1
vpra    pra_top pra_mid 0
xpra    pra_mid pra_bot 0 rhigh w=2.000e-6 l=62.900e-6 m=1 b=0
erb_top prb_top 0 xbg.rb_4 0 1
erb_bot prb_bot 0 xbg.nb 0 1
vprb    prb_top prb_mid 0
xprb    prb_mid prb_bot 0 rhigh w=2.000e-6 l=62.900e-6 m=1 b=0

* ---- chopper amplifier, two copies ----
* Inputs are copies of the core's VP and VS, and copy 2 has VS raised by delta. Copy 2 takes
* the core's IB current through a current mirror. Copy 1's loop is broken for the loop gain by
* a voltage and a current injection between VAMP (driver) and VFB (load).
vck ck 0 {vdd*phase_b}
xck avdd 0 ck ph1 ph1b ph2 ph2b po pob chop_clk
fib2 0 ib2 vib 1

ep1 vp1e 0 vp 0 1
vp1 vp1 vp1e 0
es1 vs1e 0 vs 0 1
vs1 vs1 vs1e 0
vinj vfb1 vamp1 dc 0 ac 1
iinj 0 vamp1 dc 0 ac 0
xa1 avdd 0 en enb vp1 vs1 vamp1 vfb1 ib1 ph1 ph1b ph2 ph2b po pob chopamp

ep2 vp2 0 vp 0 1
es2 vs2e 0 vs 0 1
vs2 vs2 vs2e {delta}
xa2 avdd 0 en enb vp2 vs2 vamp2 vamp2 ib2 ph1 ph1b ph2 ph2b po pob chopamp

* ---- ripple filter on copy 1, and one on a quiet input ----
vpre pre 0 0
xflt avdd 0 en enb pre vamp1 vout1 rcfilt
vquiet quiet 0 1.2
xflq avdd 0 en enb pre quiet voutq rcfilt

* ---- the core's noise as it reaches VOUT ----
* (1 + G) VP - G VS, with G = Rc/Rd = 75/6 as drawn; the noise needs no closer G.
ecore_p corep 0 vp 0 {1+gain}
ecore   core corep vs 0 {-gain}

.control
set wr_singlescale
set wr_vecnames

* ---- noise at the corner's temperature, phase A ----
noise v(core) vavdd dec 5 0.1 10 1
setplot noise1
wrdata model_noise_core.txt onoise_spectrum
op
let vp_level = v(vp)
let vs_level = v(vs)
alter @ep1[gain] = 0
alter @es1[gain] = 0
alter @vp1[dc] = vp_level
alter @vs1[dc] = vs_level
noise v(vamp1) vavdd dec 5 0.1 10 1
setplot noise3
wrdata model_noise_amp.txt onoise_spectrum
noise v(voutq) vavdd dec 5 0.1 10 1
setplot noise5
wrdata model_noise_filter.txt onoise_spectrum
alter @ep1[gain] = 1
alter @es1[gain] = 1
alter @vp1[dc] = 0
alter @vs1[dc] = 0
destroy all

* ---- one operating point a temperature, phase A then B ----
let count = 10
let celsius = vector(count)
foreach phase a b
  let vr_{$phase}    = vector(count)
  let vp_{$phase}    = vector(count)
  let vs_{$phase}    = vector(count)
  let na_{$phase}    = vector(count)
  let nb_{$phase}    = vector(count)
  let nc_{$phase}    = vector(count)
  let irs_{$phase}   = vector(count)
  let ira_{$phase}   = vector(count)
  let irb_{$phase}   = vector(count)
  let vrok_{$phase}  = vector(count)
  let amp1_{$phase}  = vector(count)
  let amp2_{$phase}  = vector(count)
  let ird1_{$phase}  = vector(count)
  let ird2_{$phase}  = vector(count)
  let vout_{$phase}  = vector(count)
  let k = 0
  foreach t -20 -5 10 25 40 55 65 75 80 85
    option temp=$t
    op
    let const.celsius[const.k]         = $t
    let const.vr_{$phase}[const.k]     = v(vr)
    let const.vp_{$phase}[const.k]     = v(vp)
    let const.vs_{$phase}[const.k]     = v(vs)
    let const.na_{$phase}[const.k]     = v(xbg.na)
    let const.nb_{$phase}[const.k]     = v(xbg.nb)
    let const.nc_{$phase}[const.k]     = v(xbg.nc)
    let const.irs_{$phase}[const.k]    = i(vprs)
    let const.ira_{$phase}[const.k]    = i(vpra)
    let const.irb_{$phase}[const.k]    = i(vprb)
    let const.vrok_{$phase}[const.k]   = v(vrok)
    let const.amp1_{$phase}[const.k]   = v(vamp1)
    let const.amp2_{$phase}[const.k]   = v(vamp2)
    let const.ird1_{$phase}[const.k]   = -i(vs1)
    let const.ird2_{$phase}[const.k]   = -i(vs2)
    let const.vout_{$phase}[const.k]   = v(vout1)
    destroy all
    let k = k + 1
  end
  alterparam phase_b=1
  reset
end

* ---- loop gain at 0.01 Hz, phase B, three temperatures ----
alter @vavdd[acmag] = 0
let loops = 3
let loop_celsius = vector(loops)
let drv = vector(loops)
let lod = vector(loops)
let inj = vector(loops)
let k = 0
foreach t -20 25 85
  option temp=$t
  ac lin 1 0.01 0.01
  let const.loop_celsius[const.k] = $t
  let const.drv[const.k] = real(v(vamp1))
  let const.lod[const.k] = real(v(vfb1))
  alter @vinj[acmag]=0
  alter @iinj[acmag]=1
  ac lin 1 0.01 0.01
  let const.inj[const.k] = real(i(vinj))
  alter @vinj[acmag]=1
  alter @iinj[acmag]=0
  destroy all
  let k = k + 1
end

setplot const
setscale celsius
wrdata model_blocks.txt vr_a vr_b vp_a vp_b vs_a vs_b na_a na_b nb_a nb_b nc_a nc_b irs_a irs_b ira_a ira_b irb_a irb_b vrok_a vrok_b amp1_a amp1_b amp2_a amp2_b ird1_a ird1_b ird2_a ird2_b vout_a vout_b
setscale loop_celsius
wrdata model_loop.txt drv lod inj
.endc
.end
