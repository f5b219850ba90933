* ----------------------------------------------------------------------------
* tradeoff_stub.sp: trade-off raw files of a resistive pad
* ----------------------------------------------------------------------------
* Nine points with a supply current of 0.1 mA times the point number plus
* one, at 1.2 V, so the figure of merit of each point is known from the
* pad's gain and noise figure.

.param k  = {sqrt(2)}
.param ra = {50 * (k - 1) / (k + 1)}
.param rb = {100 * k / (k * k - 1)}

.temp 16.85

vin  src  0    dc 0 ac 1
rs   src  rfin 50    noisy=0    ; source, noiseless by definition of NF
ra1  rfin mid  {ra}             ; T pad series arm
rb1  mid  0    {rb}             ; T pad shunt arm
ra2  mid  rfout {ra}            ; T pad series arm
rl   rfout 0   100   noisy=0    ; load off 50 ohm, so S11 is finite

.control
set num_threads=1
let n = 0
while n < 9
  ac lin 1 2.44g 2.44g
  let idd_ma  = 0.1 * (n + 1)
  let vdd_v   = 1.2
  let iref_ua = 5 + n
  set fname = tradeoff_{$&n}.raw
  write $fname v(rfin) v(rfout) idd_ma vdd_v iref_ua
  noise v(rfout) vin lin 1 2.44g 2.44g 1
  setplot noise1
  set fname = tradeoff_{$&n}_noise.raw
  write $fname all
  let n = n + 1
end
.endc

.end
