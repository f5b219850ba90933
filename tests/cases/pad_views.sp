* ----------------------------------------------------------------------------
* pad_views.sp: the views bench's two sweeps on a matched 3.01 dB pad
* ----------------------------------------------------------------------------

.param k  = {sqrt(2)}
.param ra = {50 * (k - 1) / (k + 1)}
.param rb = {100 * k / (k * k - 1)}

.temp @TEMP@

v1   in   0    dc 0 ac 1 portnum 1 z0 50
v2   out  0    dc 0 ac 0 portnum 2 z0 50
ra1  in   mid  {ra}             ; T pad series arm for loss 2 in 50 ohm
rb1  mid  0    {rb}             ; T pad shunt arm for loss 2 in 50 ohm
ra2  mid  out  {ra}             ; T pad series arm for loss 2 in 50 ohm

.control
set num_threads=1
sp lin 991 0.1g 10g
write views_sp.raw all
sp lin 31 2.3g 2.6g 1
write views_noise.raw all
.endc

.end
