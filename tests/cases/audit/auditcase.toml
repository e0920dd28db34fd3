# Small cells for the audit cases, with hand-written results; nothing here is simulated
name = "auditcase"
signoff_kit = "sky130hd"
cell_prefix = "ac_"
library_prefix = "cases_"
netlist = "tests/cases/cells/cells.spice"
lef = "tests/cases/cells/cells.lef"
verilog = "tests/cases/cells/cells.spice"
liberty = "tests/cases/audit/{corner}.lib"

[models]
library = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
osdi = []
sections = { tt = "tt" }

[audit]
bound_pct = { combinational = 50, three_state = 50, sequential = 50 }

# The library name carries the corner's voltage and temperature, and VPWR is the primary power rail
[header]
pvt_name = "library"
power_rail = "VPWR"

[sample]
corners = ["clean"]
cells = ["inv_1", "nand2_1", "nor2_1"]

[devices]
family = "bsim4"
letter = "m"
models = ["sky130_fd_pr__nfet_", "sky130_fd_pr__pfet_"]
