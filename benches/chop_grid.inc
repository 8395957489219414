* ==============================================================================
* chop_grid.inc: transient breakpoints after every CLK edge
* ==============================================================================
* Without these, ngspice 45 lets the step grow to some 34 ns after a CLK edge and cross the
* delayed phase edges of chop_clk. Newton then runs away, the PSP model loads NaN and the run
* stops with 'timestep too small' naming the core's npn13G2. (.option trtol=1 also cures it, at
* five times the run time.)
*
* first is the start of CLK's first rising edge and duty the high time from the start of a rise
* to the start of the next fall. A bench whose CLK stops gives cycles, so that no breakpoint is
* placed where nothing switches.
.subckt chop_grid vss first=10u period=10u duty=0.5 cycles=1e6

* ---- one source per pair of offsets ----
* Each source ramps between two offsets after the rising edge and back between the same two
* offsets after the falling edge. Its corners are the breakpoints, every 5 ns from 5 to 35 ns
* and every 10 ns from 45 to 115 ns after each CLK edge.
vg1 g1 vss pulse(0 1 {first+5n}   5n  5n  {duty*period-5n}  {period} {cycles})
vg2 g2 vss pulse(0 1 {first+15n}  5n  5n  {duty*period-5n}  {period} {cycles})
vg3 g3 vss pulse(0 1 {first+25n}  5n  5n  {duty*period-5n}  {period} {cycles})
vg4 g4 vss pulse(0 1 {first+35n}  10n 10n {duty*period-10n} {period} {cycles})
vg5 g5 vss pulse(0 1 {first+55n}  10n 10n {duty*period-10n} {period} {cycles})
vg6 g6 vss pulse(0 1 {first+75n}  10n 10n {duty*period-10n} {period} {cycles})
vg7 g7 vss pulse(0 1 {first+95n}  10n 10n {duty*period-10n} {period} {cycles})
vg8 g8 vss pulse(0 1 {first+105n} 10n 10n {duty*period-10n} {period} {cycles})

* ---- loads ----
rg1 g1 vss 1meg
rg2 g2 vss 1meg
rg3 g3 vss 1meg
rg4 g4 vss 1meg
rg5 g5 vss 1meg
rg6 g6 vss 1meg
rg7 g7 vss 1meg
rg8 g8 vss 1meg

.ends chop_grid
