# Small cells on the sky130 devices, for the cells beyond logic gates
name = "cellcase"
signoff_kit = "sky130hd"
cell_prefix = "cc_"
library_prefix = "cells_"
netlist = "tests/cases/cells/cells.spice"
lef = "tests/cases/cells/cells.lef"
verilog = "tests/cases/cells/cells.spice"
liberty = "tests/cases/cells/cells_{corner}.lib"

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
cells = ["inv", "tie", "hold", "diode", "buf4"]

# Bound of the shipped error per cell class, against the simulated value
[audit]
bound_pct = { combinational = 50, three_state = 50, sequential = 50 }

[devices]
family = "bsim4"
letter = "m"
models = ["sky130_fd_pr__nfet_", "sky130_fd_pr__pfet_"]
