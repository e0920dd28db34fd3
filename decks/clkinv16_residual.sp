* sky130_fd_sc_hd clkinv_16, state !A at tt_025C_1v80: where the source-current sum goes
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 25
.option gmin=1e-18 abstol=1e-15 reltol=1e-4
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

xdut A VGND VNB VPB VPWR Y sky130_fd_sc_hd__clkinv_16
va A 0 0
vgnd VGND 0 0
vnb VNB 0 0
vpb VPB 0 1.8
vpwr VPWR 0 1.8

.control
set num_threads=1
set numdgt=10

* as characterised: P from the sources at 0 V, and from those at 1.8 V
* (every power below reads the sources at 0 V, and the second one the other rail)
op
let into_cell = -(va#branch + vgnd#branch + vnb#branch + vpb#branch + vpwr#branch)
let vpb_delivers = -vpb#branch
let power = 1.8 * (va#branch + vgnd#branch + vnb#branch)
let power_from_vdd = -1.8 * (vpb#branch + vpwr#branch)
print vgnd#branch vnb#branch vpwr#branch vpb_delivers into_cell power power_from_vdd

* bulk currents of one pfet
show m.xdut.x0.msky130_fd_pr__pfet_01v8_hvt : rbodymod rbpb rbdb rbsb ibd ibs isub igidl igisl igb

* the pfets' internal body nodes, in steps of one double ulp at 1.8 V
let ulps = 0
foreach n 0 1 2 3 4 5 6 7 8 9 11 13 16 18 21 22 25 27 29 30 32 34 36 37
  let ulps = ulps + (m.xdut.x{$n}.msky130_fd_pr__pfet_01v8_hvt#body - vpb) / 2.220446049250313e-16
  let ulps = ulps + (m.xdut.x{$n}.msky130_fd_pr__pfet_01v8_hvt#dbody - vpb) / 2.220446049250313e-16
  let ulps = ulps + (m.xdut.x{$n}.msky130_fd_pr__pfet_01v8_hvt#sbody - vpb) / 2.220446049250313e-16
end
let resistor_current = ulps * 2.220446049250313e-16 / 50
print ulps resistor_current

* every potential 1.8 V lower, so the n-well sits at 0 V and the ground rail at -1.8 V
alter va dc = -1.8
alter vgnd dc = -1.8
alter vnb dc = -1.8
alter vpb dc = 0
alter vpwr dc = 0
op
let into_cell = -(va#branch + vgnd#branch + vnb#branch + vpb#branch + vpwr#branch)
let vpb_delivers = -vpb#branch
let power = -1.8 * (vpb#branch + vpwr#branch)
let power_from_ground = 1.8 * (va#branch + vgnd#branch + vnb#branch)
print vgnd#branch vnb#branch vpwr#branch vpb_delivers into_cell power power_from_ground

* back to the rails, with the pfet body resistors at 50 kOhm
alter va dc = 0
alter vgnd dc = 0
alter vnb dc = 0
alter vpb dc = 1.8
alter vpwr dc = 1.8
foreach n 0 1 2 3 4 5 6 7 8 9 11 13 16 18 21 22 25 27 29 30 32 34 36 37
  alter @m.xdut.x{$n}.msky130_fd_pr__pfet_01v8_hvt[rbpb] = 50k
  alter @m.xdut.x{$n}.msky130_fd_pr__pfet_01v8_hvt[rbpd] = 50k
  alter @m.xdut.x{$n}.msky130_fd_pr__pfet_01v8_hvt[rbps] = 50k
  alter @m.xdut.x{$n}.msky130_fd_pr__pfet_01v8_hvt[rbdb] = 50k
  alter @m.xdut.x{$n}.msky130_fd_pr__pfet_01v8_hvt[rbsb] = 50k
end
op
let into_cell = -(va#branch + vgnd#branch + vnb#branch + vpb#branch + vpwr#branch)
let vpb_delivers = -vpb#branch
let power = 1.8 * (va#branch + vgnd#branch + vnb#branch)
let power_from_vdd = -1.8 * (vpb#branch + vpwr#branch)
print vgnd#branch vnb#branch vpwr#branch vpb_delivers into_cell power power_from_vdd
.endc
.end
