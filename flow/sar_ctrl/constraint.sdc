# ---------------------------------------------------------------------------
# constraint.sdc   timing constraints of sar_ctrl
# ---------------------------------------------------------------------------
source /opt/signoff/sdc.tcl

set period_ns   1000.0
set analog_load 0.1
set outputs     [get_ports {code[*] done cal_en int_rst chop strobe}]

# ---------------------------------------------------------------------------
# Clocks
# ---------------------------------------------------------------------------
create_clock -name clk -period $period_ns [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# phi_clk is clk gated by the negative latch and an AND gate, and is
# forwarded to the analog clock generator.
create_generated_clock -name phi_clk -source [get_ports clk] -combinational \
    [get_ports phi_clk]

# ---------------------------------------------------------------------------
# Drivers, loads and derates
# ---------------------------------------------------------------------------
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2   [get_ports {clk pg cal_req}]
set_driving_cell -lib_cell sky130_fd_sc_hd__nand2_1 [get_ports comp]

# Every output drives analog switch gates (under 30 fF on chop, the largest)
# and up to about 300 um of route into the core, rounded up to 0.1 pF.
set_load $analog_load [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------
set outside [at_mean_arrival clk]

# comp is sampled at the end of DECIDE and settles within tens of
# nanoseconds of the strobe edge that starts it, so 40% of the period is
# ample. It can move again as soon as the strobe returns high on the
# sampling edge, so no minimum delay is credited.
set_input_delay {*}$outside -max [expr {0.4 * $period_ns}] [get_ports comp]
set_input_delay {*}$outside -min 0.0 [get_ports comp]

# cal_req comes from the system's logic on clk and gets the same 40% of the
# period as comp. It reaches the clock gate's latch through phase_next, so
# a later budget would arrive after the latch opens and borrow time.
set_input_delay {*}$outside -max [expr {0.4 * $period_ns}] [get_ports cal_req]
set_input_delay {*}$outside -min 0.0 [get_ports cal_req]

# The analog blocks switch on the controls within a phase of the 1 MHz
# clock. Each output must settle within 50 ns of the edge, a tenth of a
# half period, and no hold is asked beyond the edge itself.
set_output_delay {*}$outside -max [expr {$period_ns - 50.0}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# pg is asynchronous and its release is taken up by the two-stage
# synchroniser, so only its wire to the three reset pins is bounded.
set_input_delay -clock clk 0.0 [get_ports pg]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports pg]
set_false_path -hold -from [get_ports pg]

# ---------------------------------------------------------------------------
# Clock gate
# ---------------------------------------------------------------------------
# OpenSTA infers a gating check only where the gated clock reaches a
# register, and phi_clk leaves the block first. The gate is therefore found
# behind the port's buffers and given explicit data checks: the enable must
# settle before clk rises at the gate and may move only after it has fallen.
proc clock_gate_pins {port} {
    set driver [get_pins -of_objects [get_nets $port] \
        -filter "direction == output"]
    for {set step 0} {$step < 8} {incr step} {
        if {[llength $driver] != 1} { break }
        set cell   [get_cells -of_objects $driver]
        set inputs [get_pins -of_objects $cell -filter "direction == input"]
        if {[llength $inputs] == 2} {
            set clock  {}
            set enable {}
            foreach pin $inputs {
                if {[sta::is_clock $pin]} { lappend clock $pin } else { lappend enable $pin }
            }
            if {[llength $clock] == 1 && [llength $enable] == 1} {
                return [list [lindex $clock 0] [lindex $enable 0]]
            }
            break
        }
        if {[llength $inputs] != 1} { break }
        set driver [get_pins -of_objects [get_nets -of_objects $inputs] \
            -filter "direction == output"]
    }
    error "clock_gate_pins: no two-input clock gate found behind $port"
}

lassign [clock_gate_pins phi_clk] gate_clock gate_enable
set_data_check -rise_from $gate_clock -to $gate_enable -setup 0.0
set_data_check -fall_from $gate_clock -to $gate_enable -hold  0.0

# A data check is timed on a single edge by default. The enable is launched
# when the latch opens on the falling edge, so its setup is moved to the
# next rising edge and its hold back to the falling edge that launched it.
set_multicycle_path  1 -setup -through $gate_enable
set_multicycle_path -1 -hold  -through $gate_enable
