# ==============================================================================
# constraint.sdc: dapple_seq timing, CLK at 100 kHz
# ==============================================================================

current_design dapple_seq

# ---- Clock -------------------------------------------------------------------
set period       10000.0
set input_share  0.2
set output_share 0.1

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---- Derates -----------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- Drivers and loads -------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# ---- Port budgets ------------------------------------------------------------
# The budgets count from the registers' mean clock arrival once the tree is
# built. The flow script names the helper that measures it in CLOCK_ARRIVAL_TCL.
if {![info exists ::env(CLOCK_ARRIVAL_TCL)]} {
    error "constraint.sdc: CLOCK_ARRIVAL_TCL is not set"
}
source $::env(CLOCK_ARRIVAL_TCL)
set outside [at_mean_arrival clk]

# pd comes from a register of the patch on CLK's rising edge.
set_input_delay {*}$outside -max [expr {$period * $input_share}] [get_ports pd]
set_input_delay {*}$outside -min 0.0 [get_ports pd]

# vrok comes from the start-up circuit through ls_dn and is asynchronous to CLK.
# Its arrival is a placeholder, so the paths from it are bounded by set_max_delay
# instead and have no hold check.
set_input_delay {*}$outside 0.0 [get_ports vrok]

set outputs [get_ports {bias_en filt_en pre ready}]
set_output_delay {*}$outside -max [expr {$period * $output_share}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# chop_ck is CLK gated for the chopper's phase generator, which has no register
# that samples it against CLK, so it is a clock of its own and carries no data
# budget.
create_generated_clock -name chop_ck -source [get_ports clk] -combinational [get_ports chop_ck]

# ---- Clock gate of chop_ck ---------------------------------------------------
# gate_l may change only while CLK is low at the AND gate. OpenSTA infers no
# gating check there, because the gated clock reaches no register, so two data
# checks stand in for it: the enable settles before CLK rises, and changes only
# after CLK has fallen at the gate.
set chop_enable [get_pins -of_objects [get_nets gate_l] -filter "direction == input"]
set chop_clock {}
foreach pin [get_pins -of_objects [get_cells -of_objects $chop_enable] -filter "direction == input"] {
    if {[get_full_name $pin] ne [get_full_name $chop_enable]} { lappend chop_clock $pin }
}
if {[llength $chop_enable] != 1 || [llength $chop_clock] != 1} {
    error "constraint.sdc: no two-input gate behind gate_l"
}
set_data_check -rise_from $chop_clock -to $chop_enable -setup 0.0
set_data_check -fall_from $chop_clock -to $chop_enable -hold 0.0

# A data check is a zero-cycle check. The enable leaves the latch at CLK's fall,
# so setup is moved to the next rising edge and hold back to that same fall.
set_multicycle_path 1 -setup -to $chop_enable
set_multicycle_path -1 -hold -to $chop_enable

# ---- Asynchronous input ------------------------------------------------------
# vrok reaches its synchroniser and READY's gate. It gets 1 us inside the block
# plus READY's output budget, which OpenSTA subtracts again at the port.
set_max_delay -ignore_clock_latency [expr {1000.0 + $period * $output_share}] -from [get_ports vrok]
set_false_path -hold -from [get_ports vrok]
