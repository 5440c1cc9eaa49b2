* {title}
{models}
.temp {temp}
.option noinit klu method=gear reltol=1e-3

* SUPPLY, SENSE RESISTOR AND THE PACKAGE AND BOARD NETWORK Z1
vsupply supply 0 {supply_voltage}
rsense supply external {rm}
.include {z1_file}
xz1 external die {z1}

* ON-DIE NETWORK Z2
.include {z2_file}
xz2 die 0 {z2}

* THE BANK, WHICH DRAWS ITS CURRENT THROUGH THE PROBE
vprobe die internal 0
{bank}
.control
save i(vprobe) v(supply) v(external)
tran {step} {stop} 0 {step}
let iext = (v(supply) - v(external)) / {rm}
let iint = i(vprobe)
meas tran iext_max max iext from={from} to={stop}
meas tran iext_min min iext from={from} to={stop}
* One sample a step from 0 to the stop, where the largest step is that step
linearize iext iint
let npoints = length(time)
let k = 0
* echo writes six significant digits
while k < npoints
  let tk = time[k]
  let ek = iext[k]
  let ik = iint[k]
  echo "t_$&k = $&tk"
  echo "iext_$&k = $&ek"
  echo "iint_$&k = $&ik"
  let k = k + 1
end
echo "samples = $&npoints"
quit
.endc
.end
