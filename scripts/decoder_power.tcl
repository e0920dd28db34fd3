# Leakage of a mapped design per input vector: sta -no_init -no_splash -exit scripts/decoder_power.tcl
# Environment: ACLEAK_LIBERTY, ACLEAK_NETLIST, ACLEAK_TOP, ACLEAK_PINS (one line per vector: name, then pin and 0 or 1 pairs)

foreach name {ACLEAK_LIBERTY ACLEAK_NETLIST ACLEAK_TOP ACLEAK_PINS} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "decoder_power.tcl: $name is not set"
    }
}

read_liberty $::env(ACLEAK_LIBERTY)
read_verilog $::env(ACLEAK_NETLIST)
link_design $::env(ACLEAK_TOP)

# set_power_activity -pins refuses -activity without a clock, so a virtual one is made
create_clock -name static -period 1

# acleak's Liberty has no timing arcs, so OpenSTA cannot carry a probability through a
# cell and every instance input pin gets its own
set pins [open $::env(ACLEAK_PINS)]
while {[gets $pins line] >= 0} {
    if {[string trim $line] eq ""} {
        continue
    }
    set vector [lindex $line 0]
    foreach {pin duty} [lrange $line 1 end] {
        if {$duty ne "0" && $duty ne "1"} {
            error "decoder_power.tcl: vector $vector: pin $pin has static probability $duty, not 0 or 1"
        }
        set_power_activity -pins [get_pins $pin] -activity 0 -duty $duty
    }
    puts "acleak vector $vector"
    report_power -digits 8
}
close $pins
