* Small cells on the sky130 devices

* tie cell, outputs held through resistors as in conb_1
.subckt cc_tie VGND VPWR HI LO
XR0 VGND LO sky130_fd_pr__res_generic_po w=480000u l=45000u
XR1 HI VPWR sky130_fd_pr__res_generic_po w=480000u l=45000u
.ends

* no input and no output, one transistor held off across the rails
.subckt cc_hold VGND VPWR
X0 VPWR VGND VGND VGND sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

* antenna diode with its area in the unit the model reads
.subckt cc_diode DIODE VGND VPWR
XD0 VGND DIODE sky130_fd_pr__diode_pw2nd_05v5 perim=2.64 area=0.4347
.ends

* diodes just under and just over the 2 um^2 outline
.subckt cc_diode_under DIODE VGND VPWR
XD0 VGND DIODE sky130_fd_pr__diode_pw2nd_05v5 perim=5.98 area=1.99
.ends
.subckt cc_diode_over DIODE VGND VPWR
XD0 VGND DIODE sky130_fd_pr__diode_pw2nd_05v5 perim=6.02 area=2.01
.ends

* an area the reader cannot take as a number
.subckt cc_diode_garbled DIODE VGND VPWR
XD0 VGND DIODE sky130_fd_pr__diode_pw2nd_05v5 perim=2.64 area=0.43x7
.ends

.subckt cc_inv A VGND VPWR Y
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

* buffers built from other cells of this file, two levels deep
.subckt cc_buf A VGND VPWR X
X1 A VGND VPWR mid cc_inv
X2 mid VGND VPWR X cc_inv
.ends
.subckt cc_buf4 A VGND VPWR X
X1 A VGND VPWR mid cc_buf
X2 mid VGND VPWR X cc_buf
.ends

* level shifter shape: a second power pin in its own domain
.subckt cc_shift A VGND VLOW VPWR X
X0 mid A VGND VGND sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 mid A VLOW VLOW sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 X mid VGND VGND sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 X mid VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

* a cell that contains itself
.subckt cc_loop A VGND VPWR Y
X1 A VGND VPWR Y cc_loop
.ends

* bus holder: an inverter and a long-channel feedback inverter on SH
.subckt cc_keep SH VGND VPWR
X0 net1 SH VGND VGND sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 net1 SH VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X2 SH net1 VGND VGND sky130_fd_pr__nfet_01v8 w=420000u l=1e+06u
X3 SH net1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=420000u l=1e+06u
.ends

* shipped as a bus holder, but only a pull-down on SH, so it cannot hold SH high
.subckt cc_pulldown SH VGND VPWR
X0 SH VPWR VGND VGND sky130_fd_pr__nfet_01v8 w=420000u l=1e+06u
.ends

* an inout pin that is not a bus holder's
.subckt cc_pad PAD VGND VPWR
X0 PAD VGND VGND VGND sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

* a bus holder's pin beside an input
.subckt cc_keep_en EN SH VGND VPWR
X0 net1 SH VGND VGND sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 net1 SH VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X2 SH net1 mid VGND sky130_fd_pr__nfet_01v8 w=420000u l=1e+06u
X3 mid EN VGND VGND sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X4 SH net1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=420000u l=1e+06u
.ends
