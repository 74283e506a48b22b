RC lowpass output noise for the noise integral test
* ==============================================================================
* rc_noise.sp                    RC lowpass noise, 1 kohm and 10 pF
* ==============================================================================

vin  in  0   dc 0 ac 1
r1   in  out 1k
c1   out 0   10p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) vin dec 20 1 1G
setplot noise1
wrdata rc_noise.txt onoise_spectrum
.endc
.end
