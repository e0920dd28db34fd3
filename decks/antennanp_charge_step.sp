* sg13g2_stdcell antennanp: the charge step of its darea diode
.include "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/diodes.lib"
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.temp 25
.option gmin=1e-18 abstol=1e-15 reltol=1e-4

xdut a vdd vss sg13g2_antennanp
vdd vdd 0 1.2
vss vss 0 0
va a 0 dc 0 pwl(0 0 2e-10 0 3e-10 1.2 1.7e-9 1.2 1.8e-9 0 3.2e-9 0)

.control
set num_threads=1
set numdgt=5
save all @d.xdut.xd1.d1[vd] @d.xdut.xd1.d1[id]

* darea either side of -3 n vt: 60.82 mV at -40 C, 77.77 mV at 25 C, 103.86 mV at 125 C
option temp=-40
dc va 0.0607 0.0610 0.0003
print v(a) @d.xdut.xd1.d1[id]
option temp=125
dc va 0.1037 0.1043 0.0006
print v(a) @d.xdut.xd1.d1[id]
option temp=25
dc va 0.0776 0.0778 0.0002
print v(a) @d.xdut.xd1.d1[id]
destroy all

* darea at 1.2 V reverse
alter va dc = 1.2
op
print @d.xdut.xd1.d1[id]
alter va dc = 0
destroy all

* as characterised, and with a 250 ps maximum step
foreach max_step 2e-11 2.5e-10
  stop after 2000
  tran 2e-12 3.2e-9 0 $max_step
  let points = length(time)
  let last = time[points - 1]
  let vd = @d.xdut.xd1.d1[vd][points - 1]
  let id = @d.xdut.xd1.d1[id][points - 1]
  print points last vd id
  let charge = integ(-va#branch)
  meas tran rise find charge at=1.6e-9
  meas tran rest find charge at=3.1e-9
  destroy all
end

* rise at 0.2 ns and fall 1.4 ns after the rise ends, 1.4 ns after the fall
foreach ramp 1e-11 3e-11 1e-10 3e-10 1e-9 3e-9
  let fall = 1.6e-9 + $ramp
  let end = fall + $ramp + 1.4e-9
  let wave = vector(12) * 0
  let wave[2] = 2e-10
  let wave[4] = 2e-10 + $ramp
  let wave[5] = 1.2
  let wave[6] = fall
  let wave[7] = 1.2
  let wave[8] = fall + $ramp
  let wave[10] = end
  alter @va[pwl] = wave
  stop after 2000
  tran 2e-12 $&end 0 2e-11
  let points = length(time)
  let last = time[points - 1]
  let vd = @d.xdut.xd1.d1[vd][points - 1]
  echo ramp $ramp
  print points last vd
  destroy all
end
alter @va[pwl] = [ 0 0 2e-10 0 3e-10 1.2 1.7e-9 1.2 1.8e-9 0 3.2e-9 0 ]

* other maximum steps
foreach max_step 5e-11 1e-10 1.5e-10 2e-10 3e-10 5e-10
  stop after 2000
  tran 2e-12 3.2e-9 0 $max_step
  let points = length(time)
  let last = time[points - 1]
  echo max_step $max_step
  print points last
  destroy all
end

* other options
foreach setting method=gear trtol=1 trtol=50 chgtol=1e-16 itl4=1000 bypass=0 reltol=1e-3
  option $setting
  stop after 2000
  tran 2e-12 3.2e-9 0 2e-11
  let points = length(time)
  let last = time[points - 1]
  echo option $setting
  print points last
  destroy all
  option method=trap trtol=7 chgtol=1e-14 itl4=10 bypass=1 reltol=1e-4
end
option abstol=1e-12 gmin=1e-12 reltol=1e-3
stop after 2000
tran 2e-12 3.2e-9 0 2e-11
let points = length(time)
let last = time[points - 1]
echo option abstol=1e-12 gmin=1e-12 reltol=1e-3
print points last
destroy all
option abstol=1e-15 gmin=1e-18 reltol=1e-4

* tt = 0 on darea
altermod darea tt = 0
stop after 2000
tran 2e-12 3.2e-9 0 2e-11
let charge = integ(-va#branch)
meas tran rise find charge at=1.6e-9
meas tran rest find charge at=3.1e-9
destroy all
foreach ramp 1e-11 3e-11 3e-10 1e-9 3e-9
  let fall = 1.6e-9 + $ramp
  let end = fall + $ramp + 1.4e-9
  let wave = vector(12) * 0
  let wave[2] = 2e-10
  let wave[4] = 2e-10 + $ramp
  let wave[5] = 1.2
  let wave[6] = fall
  let wave[7] = 1.2
  let wave[8] = fall + $ramp
  let wave[10] = end
  alter @va[pwl] = wave
  stop after 2000
  tran 2e-12 $&end 0 2e-11
  let points = length(time)
  let last = time[points - 1]
  echo tt = 0, ramp $ramp
  print points last
  destroy all
end
.endc
.end
