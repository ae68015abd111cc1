lone 30 fC pulse, then 30 fC every period for 1 us from 100 ns
.include benches/board.spice
.include spice/discriminator.spice
.include spice/channel.spice

.param period=8.33n
* Every pulse that starts before 1100 ns; the margin keeps one due at exactly 1100 ns out.
.param train_pulses={ceil(1u / period * (1 - 1e-9))}

xboard vdd vthp vthn ibias in hit out board
xchannel in hit vthp vthn ibias vdd 0 channel

* SENSOR PULSES
* The train's triangles hold a 1 ps top, since a pulse source of zero width takes the run's stop
* time as its width; the peak is set so that each still carries 30 fC.
isensor_lone 0 in pwl(0 0 30n 0 32.1n {30f / 2.1n} 34.2n 0)
isensor_train 0 in pulse(0 {30f / (2.1n + 1p)} 100n 2.1n 2.1n 1p {period} {train_pulses})

* PERIOD IN THE RECORD
* The post reads the period and the count that this run used from these two nodes.
vperiod train_period 0 {period}
vcount train_count 0 {train_pulses}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(xchannel.pre) v(xchannel.reference) v(train_period) v(train_count)
* A step of at most 50 ps, as in the pileup bench. The last pulse starts before 1100 ns, so its
* output is read whole by 1200 ns.
tran 10p 1200n 0 50p
wrdata count_rate.txt v(out) v(xchannel.pre) v(xchannel.reference) v(train_period) v(train_count)
.endc
.end
