* ----------------------------------------------------------------------------
* pad_noise.sp: noise of a matched 3.01 dB resistive pad
* ----------------------------------------------------------------------------

.param k  = {sqrt(2)}
.param ra = {50 * (k - 1) / (k + 1)}
.param rb = {100 * k / (k * k - 1)}

.temp 16.85

vin  src  0    dc 0 ac 1
rs   src  in   50    noisy=0    ; source, noiseless by definition of NF
ra1  in   mid  {ra}             ; T pad series arm for loss 2 in 50 ohm
rb1  mid  0    {rb}             ; T pad shunt arm for loss 2 in 50 ohm
ra2  mid  out  {ra}             ; T pad series arm for loss 2 in 50 ohm
rl   out  0    50    noisy=0    ; load, kept out of the noise sum

.control
set num_threads=1
noise v(out) vin lin 1 2.44g 2.44g 1
setplot noise1
write ac_noise.raw all
.endc

.end
