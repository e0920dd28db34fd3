# Map the decoder onto one acleak Liberty: yosys -c scripts/map_decoder.tcl
# Environment: ACLEAK_LIBERTY (the library), ACLEAK_VERILOG (the design), ACLEAK_NETLIST (mapped netlist out)
yosys -import

foreach name {ACLEAK_LIBERTY ACLEAK_VERILOG ACLEAK_NETLIST} {
    if {![info exists ::env($name)]} {
        error "map_decoder.tcl: $name is not set"
    }
}
set liberty $::env(ACLEAK_LIBERTY)
set top decoder4to16

read_liberty -lib $liberty
read_verilog $::env(ACLEAK_VERILOG)
synth -top $top -flatten -noabc

# ABC's default &nf mapping aborts on a library without timing arcs, so map for area
abc -liberty $liberty -script "+strash;dch;map,-a;topo"
opt_clean -purge

# every cell must come from the library
select -assert-none t:\$_* t:\$lut t:\$and t:\$or t:\$not t:\$xor t:\$mux
tee -o [file rootname $::env(ACLEAK_NETLIST)].stat stat -liberty $liberty
write_verilog -noattr -noexpr $::env(ACLEAK_NETLIST)
