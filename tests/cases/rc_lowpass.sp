1 kohm into 1 pF, writes ac.txt, noise.txt and repeated_scale.txt for the wrdata tests
* Run from tests/cases with ngspice -b rc_lowpass.sp. A test fixture, not a circuit of the channel.
vin in 0 dc 0 ac 1
rseries in out 1k
cload out 0 1p

.control
set wr_vecnames
ac dec 1 1meg 100meg
wrdata repeated_scale.txt v(out) v(in)
set wr_singlescale
wrdata ac.txt v(out) mag(v(out)) v(in)
noise v(out) vin dec 3 1meg 1g
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
