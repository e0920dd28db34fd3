# Map the decoder onto one acleak Liberty: yosys -c scripts/map_decoder.tcl
# Environment: ACLEAK_LIBERTY (the library), ACLEAK_VERILOG (the design), ACLEAK_NETLIST (mapped netlist out)
yosys -import

foreach name {ACLEAK_LIBERTY ACLEAK_VERILOG ACLEAK_NETLIST} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "map_decoder.tcl: $name is not set"
    }
}
set liberty $::env(ACLEAK_LIBERTY)
set netlist $::env(ACLEAK_NETLIST)
set top decoder4to16

if {![file isfile $liberty]} {
    error "map_decoder.tcl: Liberty file $liberty not found"
}

read_liberty -lib $liberty
read_verilog $::env(ACLEAK_VERILOG)
synth -top $top -flatten -noabc

# ABC's default &nf mapping aborts on a library without timing arcs, so map for area
abc -liberty $liberty -script "+strash;dch;map,-a;topo"
opt_clean -purge

# every cell must come from the library
select -assert-none t:\$*

tee -o [file rootname $netlist].stat stat -liberty $liberty
write_verilog -noattr -noexpr $netlist
