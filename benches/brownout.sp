* dapple-therm brownout bench
* ==============================================================================
* brownout.sp: start-up cell's brown-out trip, AVDD swept
* ==============================================================================
.param vdd=3.0 dvdd=1.2

* ---- supplies and controls ----
* EN follows AVDD as the level shifter's output does. VR is held at the started level, so that
* VROK follows H, the brown-out condition, alone.
vavdd avdd 0 {vdd}
een   en   0 avdd 0 1
venb  enb  0 0
vvr   vr   0 1.02

* ---- cell ----
xsu avdd 0 en enb vr su vrok startup

.control
set wr_singlescale
set wr_vecnames
dc vavdd 1.0 3.6 2m
wrdata brownout.txt v(vrok) i(vavdd)
.endc
.end
