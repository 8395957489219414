* dapple-therm brownout bench
* ==============================================================================
* brownout.sp: start-up cell's brown-out trip, AVDD swept
* ==============================================================================
.param vdd=3.0 dvdd=1.2

* ---- supplies and controls ----
* EN follows AVDD as the level shifter's output does. VR is held at the started level and VAMP at
* the output's nominal level at this temperature, so VROK follows the brown-out conditions alone.
vavdd avdd 0 {vdd}
een   en   0 avdd 0 1
venb  enb  0 0
vvr   vr   0 1.02
bamp  vamp 0 v = 1.2 + 16m * (temper - 25)

* ---- the core's bias lines ----
* SU is the core's bias PMOS diode (bgr_core MB3, 2u/10u) at its 0.225 uA, and IB the amplifier's
* NMOS diode (chopamp MNB0, 4u/24u) at 0.9 uA. They run from a copy of AVDD, so that i(vavdd) is
* the cell's own current.
ecopy avddb 0 avdd 0 1
xmsu  su su avddb avddb sg13_hv_pmos w=2u l=10u ng=1 m=1
isu   su 0 0.225u
iib   avddb ib 0.9u
xmib  ib ib 0 0 sg13_hv_nmos w=4u l=24u ng=1 m=1

* ---- cell ----
xsu avdd 0 en enb vr su vrok vamp ib startup

.control
set wr_singlescale
set wr_vecnames
dc vavdd 1.0 3.6 2m
wrdata brownout.txt v(vrok) i(vavdd)
.endc
.end
