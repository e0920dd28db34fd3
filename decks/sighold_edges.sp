* sg13g2_sighold at typ_1p20V_25C: capacitance of SH at rest and charge over swing against the keeper
.lib "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" mos_tt
.temp 25
.option gmin=1e-18 abstol=1e-15 reltol=1e-4
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

* SH held at a rail, for the small-signal capacitance
xlow SHL VDD VSS sg13g2_sighold
vlow SHL 0 dc 0 ac 1
xhigh SHH VDD VSS sg13g2_sighold
vhigh SHH 0 dc 1.2 ac 1

* SH ramped from 0 V to 1.2 V at 0.2 ns and back at 1.7 ns, as acleak ramps a pin
.param edge=100p
xramp SHR VDD VSS sg13g2_sighold
vramp SHR 0 pwl(0 0 0.2n 0 {0.2n+edge} 1.2 1.7n 1.2 {1.7n+edge} 0)

vdd VDD 0 1.2
vss VSS 0 0

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
set num_threads=1

* 1 MHz, far below any pole of the cell
ac lin 1 1e6 1e6
let c_low = -imag(vlow#branch) / (2 * pi * 1e6)
let c_high = -imag(vhigh#branch) / (2 * pi * 1e6)
print c_low c_high

* charge delivered from 0.1 to 1.6 ns (rise) and from 1.6 to 3.1 ns (fall), over the swing
foreach edge 100p 300p 1n
  alterparam edge=$edge
  reset
  tran 2p 3.2n 0 20p
  let charge = integ(-vramp#branch)
  meas tran q_start find charge at=0.1n
  meas tran q_mid find charge at=1.6n
  meas tran q_end find charge at=3.1n
  let c_rise = (q_mid - q_start) / 1.2
  let c_fall = (q_mid - q_end) / 1.2
  echo edge $edge
  print c_rise c_fall
end
.endc
.end
