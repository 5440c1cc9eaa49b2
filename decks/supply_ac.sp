* {title}
{models}
.temp {temp}
.option noinit klu method=gear reltol=1e-3
{options}
* THE PAIR: 1 A INJECTED AT THE BOARD SIDE, THE BIAS HELD THROUGH A LARGE INDUCTOR
* Z is read as the board node's voltage over the probe's current, so the inductor's own share of the
* injected current does not enter it
vbias bias 0 {bias}
lbias bias inj 1k
iinj 0 inj dc 0 ac 1
vprobe inj board 0

{network}
.control
save v(inj) i(vprobe){saved}
op
{op_measures}
ac dec {per_decade} {f_start} {f_stop}
let z = v(inj) / i(vprobe)
let zre = real(z)
let zim = imag(z)
let npoints = length(frequency)
let k = 0
* echo writes six significant digits
while k < npoints
  let fk = real(frequency[k])
  let rk = zre[k]
  let ik = zim[k]
  echo "f_$&k = $&fk"
  echo "zre_$&k = $&rk"
  echo "zim_$&k = $&ik"
  let k = k + 1
end
echo "points = $&npoints"
quit
.endc
.end
