transient with seeded noise at IN, 200 ns at rest and then ten 30 fC pulses 100 ns apart
.include benches/board.spice
.include spice/discriminator.spice
.include spice/channel.spice

xboard vdd vthp vthn ibias in hit out board
xchannel in hit vthp vthn ibias vdd 0 channel

* SENSOR PULSES
* Each pulse meets its own stretch of the noise. The triangles hold a 1 ps top, since a pulse
* source of zero width takes the run's stop time as its width; the peak keeps 30 fC in each.
isensor 0 in dc 0 ac 1 pulse(0 {30f / (2.1n + 1p)} 200n 2.1n 2.1n 1p 100n 10)

* NOISE AT IN
* This is an estimate. ngspice's devices are silent in a transient, so the channel's noise is
* stood in for by one white current at IN, shaped by the channel on its way to PRE. Its density
* is chosen in the run so that the rms at PRE equals the integrated .noise there, as the
* .noise-weighted mean of the input-referred density. trrandom repeats with the run's seed; the
* held steps of 50 ps are flat to 0.1 dB at 1 GHz, well above the channel's bandwidth.
vnoise noise_unit 0 dc 0 trrandom(2 50p 0 1 0)
rnoise noise_unit 0 1k
gnoise 0 in noise_unit 0 0

* KLU breaks .noise, so this deck keeps the default solver.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* NOISE AT PRE
* Taken against the reference replica's output, so that its noise counts too.
noise v(xchannel.pre, xchannel.reference) isensor dec 20 1k 10G
setplot noise1
wrdata noisy_noise.txt onoise_spectrum inoise_spectrum

* SIZE THE NOISE SOURCE
* A held random step of sigma and length 50 ps has a one-sided density of sigma sqrt(2 x 50 ps).
let n = length(frequency)
let df = frequency[1,n-1] - frequency[0,n-2]
let gain_squared = (onoise_spectrum / inoise_spectrum)^2
let output_power = mean((onoise_spectrum[1,n-1]^2 + onoise_spectrum[0,n-2]^2) / 2 * df) * (n - 1)
let gain_power = mean((gain_squared[1,n-1] + gain_squared[0,n-2]) / 2 * df) * (n - 1)
let density = sqrt(output_power / gain_power)
let sigma = density / sqrt(2 * 50p)
let noise_density_pa = density * 1e12
let output_rms_mv = sqrt(output_power) * 1e3
print noise_density_pa output_rms_mv
alter @gnoise[gain] = sigma

* PULSES
save v(xchannel.pre) v(xchannel.reference) v(out) v(vthp) v(vthn)
* The noise is held for 50 ps between breakpoints, so a step of at most 50 ps follows it.
tran 10p 1200n 0 50p
* The noise steps meet the pulse corners in steps too short for wrdata's digits, so the record
* is written on an even 10 ps grid.
linearize v(xchannel.pre) v(xchannel.reference) v(out) v(vthp) v(vthn)
wrdata noisy_tran.txt v(xchannel.pre) v(xchannel.reference) v(out) v(vthp) v(vthn)
.endc
.end
