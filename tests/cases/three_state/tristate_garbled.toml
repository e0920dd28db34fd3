# sky130_fd_sc_hd three-state buffer against a Liberty with a cut three_state
name = "tristate_garbled"
signoff_kit = "sky130hd"
cell_prefix = "sky130_fd_sc_hd__"
library_prefix = "tristate_garbled_"
netlist = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
lef = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
verilog = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v"
liberty = "tests/cases/three_state/tristate_garbled_{corner}.lib"

[models]
library = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
osdi = []
sections = { tt = "tt" }

# The library name carries the corner's voltage and temperature, and VPWR is the primary power rail
[header]
pvt_name = "library"
power_rail = "VPWR"

[sample]
corners = ["tt_025C_1v80"]
cells = ["ebufn_1"]

[audit]
bound_pct = { combinational = 50, three_state = 50, sequential = 50 }

[devices]
family = "bsim4"
letter = "m"
models = ["sky130_fd_pr__nfet_", "sky130_fd_pr__pfet_"]
