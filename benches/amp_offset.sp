* dapple-therm amp_offset bench
* ==============================================================================
* amp_offset.sp: residual offset of the drawn chopper amplifier
* ==============================================================================
* chopamp is simulated from its extracted layout. A bench of the drawn block may hold no undrawn
* cell, so its neighbours are bench equivalents built from kit devices. The offset bench's
* method, columns and post script functions are reused, so the node names match its columns.
.include chop_grid.inc
.param vdd=3.0 duty=0.5 lx=1u
.param first=10u period=10u edge=1n
* The non-overlap gap of chop_clk's schematic at 2.7, 3.0 and 3.6 V.
.param gap={vdd < 2.85 ? 74n : (vdd > 3.3 ? 51n : 62n)}

* ---- the core's levels at each corner's own temperature and supply ----
* From the whole chain's operating point, held phase A, at slow (2.7 V, -20 C), tt (3.0 V, 25 C)
* and fast (3.6 V, 85 C), told apart here by the supply. VR is the bandgap output and IB the
* core's MIB current. VS is the sense junction as a Thevenin source: its resistance from 100 nA
* injected into VS, its open voltage VS less the drop of the amplifier's Rd current across that
* resistance (0.33 uA at tt, 1.45 uA at fast).
.param vr_core = {vdd < 2.85 ? 1.02484 : (vdd > 3.3 ? 1.02667 : 1.02308)}
.param vs_open = {vdd < 2.85 ? 0.69227 : (vdd > 3.3 ? 0.54783 : 0.62874)}
.param r_vs    = {vdd < 2.85 ? 20.1k   : (vdd > 3.3 ? 6.5k    : 11.8k)}
.param ib_core = {vdd < 2.85 ? 0.518u  : (vdd > 3.3 ? 1.679u  : 0.869u)}

* ==============================================================================
* Chopper phases: chop_clk's output stages at its sizes
* ==============================================================================
.subckt inverter avdd vss out in wp=2u wn=1u
xp out in avdd avdd sg13_hv_pmos w={wp} l=0.4u ng=1 m=1
xn out in vss vss sg13_hv_nmos w={wn} l=0.45u ng=1 m=1
.ends

* A phase pair from its gate's output N: PHB one inverter after N, PH two.
.subckt phase_pair avdd vss n ph phb
xb  avdd vss phb n inverter
xm  avdd vss m   n inverter wp=0.6u wn=0.3u
xd  avdd vss ph  m inverter
.ends

* ==============================================================================
* Amplifier with its bench neighbours
* ==============================================================================
.subckt amp_chain avdd vss vr vamp vfb vout

* ---- phases ----
* CK has the level shifter's 5 ns edges. The non-overlap gates' outputs N1 (high in phase A) and
* N2 (phase B) are sources: each falls as CK crosses half its swing, N2 0.3 ns later after
* chop_clk's CK inverter, and rises a gap after the other one falls. PO follows CKB and POB
* follows CK, each through two inverters.
vck  ck  vss pulse(0 {vdd} {first} 5n 5n {duty * period - 5n} {period})
vn1  n1  vss pulse({vdd} 0 {first + 2n} {edge} {edge} {duty * period + gap - edge} {period})
vn2  n2  vss pulse(0 {vdd} {first + 2n + gap} {edge} {edge} {duty * period - gap - edge + 0.3n} {period})
xi   avdd vss ckb ck inverter wp=1u wn=0.5u
xpa  avdd vss n1 ph1 ph1b phase_pair
xpb  avdd vss n2 ph2 ph2b phase_pair
xoa  avdd vss xo  ckb inverter wp=0.6u wn=0.3u
xob  avdd vss po  xo  inverter wp=1u wn=0.5u
xoc  avdd vss xob ck  inverter wp=0.6u wn=0.3u
xod  avdd vss pob xob inverter wp=1u wn=0.5u
xamp avdd vss avdd vss vp vs vamp vfb ib ph1 ph1b ph2 ph2b po pob chopamp

* ---- neighbours: beta divider, sense junction, bias current ----
* VP is VR through one rhigh resistor each side with the length of the divider's units (15 above,
* 29 below), about 250 kohm Thevenin.
xrup vr vp vss rhigh w=2u l={15*35.9u} b=0 m=1
xrlo vp vss vss rhigh w=2u l={29*35.9u} b=0 m=1
vvs  vsrc vss {vs_open}
rvs  vsrc vs {r_vs}
iib  avdd ib {ib_core}

* ---- load: rcfilt's sections ----
* The series switch is left out.
xr1 vamp filt1 vss rhigh w=1u l=43.6u b=9 m=1
xc1 filt1 vss cap_cmim w=85u l=85u m=4
xr2 filt1 vout vss rhigh w=0.5u l=47.5u b=43 m=1
xc2 vout vss cap_cmim w=40.8u l=40.8u m=1

* ---- wire estimates between blocks, as in the macro ----
xwvp   vp   vss cparasitic c=30f
xwvs   vs   vss cparasitic c=30f
xwib   ib   vss cparasitic c=20f
xwvamp vamp vss cparasitic c=40f
xwvout vout vss cparasitic c=60f
.ends

* ==============================================================================
* Bench
* ==============================================================================
vavdd avdd 0 {vdd}
vvr   vr   0 {vr_core}
xgrid 0 chop_grid first={first} period={period} duty={duty}
xdut avdd 0 vr vamp vfb vout amp_chain
xrx vamp vfb 0 rhigh w=1u l={lx} b=0 m=1
xcadc vout 0 cap_cmim w=36.5u l=36.5u

* ==============================================================================
* Four transients: two CLK duty limits, two output levels
* ==============================================================================
.control
set wr_singlescale
set wr_vecnames
save v(vfb) v(xdut.vs) v(vr) v(xdut.xamp.vn) v(vamp) v(xdut.vp) v(xdut.ph1) v(xdut.ph2) v(xdut.po)
set stop = 160u
echo "run duty lx stop" > offset_runs.txt
let run = 0
foreach dutyv 0.4995 0.5005
  foreach lxv 1u 300u
    alterparam duty=$dutyv
    alterparam lx=$lxv
    reset
    tran 20n $stop 0 0.1u
    let run = run + 1
    set n = "$&run"
    echo "$n $dutyv $lxv $stop" >> offset_runs.txt
    wrdata offset_{$n}.txt v(vfb) v(xdut.vs) v(vr) v(xdut.xamp.vn) v(vamp) v(xdut.vp) v(xdut.ph1) v(xdut.ph2) v(xdut.po)
  end
end
.endc
.end
