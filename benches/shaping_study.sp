crossing of a 25 mV threshold by ideal two-pole shapers, old plan against the revised plan
* A linear study of the pulse shape alone, with no kit devices. Each shaper is a
* transimpedance set so that 30 fC peaks at the planned height, and the rms noise
* is the plan's figure for that shaping.

.param edge=2.1n

* CURRENT PULSES
* Triangles of base twice the edge, 30 fC and 100 fC, one shaper pair each.
i30 0 in30 pwl(0 0 1n 0 {1n + edge} {30f / edge} {1n + 2 * edge} 0)
i100 0 in100 pwl(0 0 1n 0 {1n + edge} {100f / edge} {1n + 2 * edge} 0)

* OLD PLAN
* Two 0.5 ns poles, gain scaled below so that 30 fC peaks at 80 mV.
.subckt shaper_old in out
rin in 0 1k
cin in 0 0.5p
ebuffer mid_source 0 in 0 1
rmid mid_source mid 1k
cmid mid 0 0.5p
eout out 0 mid 0 {gain_old}
.ends shaper_old

* REVISED PLAN
* Poles of 2 ns and 1 ns, gain scaled below so that 30 fC peaks at 45 mV.
.subckt shaper_new in out
rin in 0 1k
cin in 0 2p
ebuffer mid_source 0 in 0 1
rmid mid_source mid 1k
cmid mid 0 1p
eout out 0 mid 0 {gain_new}
.ends shaper_new

.param gain_old=1
.param gain_new=1
xold30 in30 old30 shaper_old
xold100 in100 old100 shaper_old
xnew30 in30b new30 shaper_new
xnew100 in100b new100 shaper_new
i30b 0 in30b pwl(0 0 1n 0 {1n + edge} {30f / edge} {1n + 2 * edge} 0)
i100b 0 in100b pwl(0 0 1n 0 {1n + edge} {100f / edge} {1n + 2 * edge} 0)

.control
set num_threads=1
tran 1p 15n 0 2p

* GAIN SETTING
meas tran old_peak max v(old30)
meas tran new_peak max v(new30)
let old_scale = 0.080 / old_peak
let new_scale = 0.045 / new_peak

* CROSSINGS
let old30 = v(old30) * old_scale
let old100 = v(old100) * old_scale
let new30 = v(new30) * new_scale
let new100 = v(new100) * new_scale
let d_old30 = deriv(old30)
let d_old100 = deriv(old100)
let d_new30 = deriv(new30)
let d_new100 = deriv(new100)
meas tran old30_cross_s when old30=0.025 rise=1
meas tran old100_cross_s when old100=0.025 rise=1
meas tran new30_cross_s when new30=0.025 rise=1
meas tran new100_cross_s when new100=0.025 rise=1
meas tran old30_slope find d_old30 when old30=0.025 rise=1
meas tran old100_slope find d_old100 when old100=0.025 rise=1
meas tran new30_slope find d_new30 when new30=0.025 rise=1
meas tran new100_slope find d_new100 when new100=0.025 rise=1

* JITTER
* Noise at the shaper output from the plan, 2.5 mV for the old shaping and 1.1 mV for the new.
let old_jitter_30fc_ps = 1e12 * 0.0025 / old30_slope
let old_jitter_100fc_ps = 1e12 * 0.0025 / old100_slope
let new_jitter_30fc_ps = 1e12 * 0.0011 / new30_slope
let new_jitter_100fc_ps = 1e12 * 0.0011 / new100_slope
let old_cross_30fc_ns = 1e9 * (old30_cross_s - 1n)
let old_cross_100fc_ns = 1e9 * (old100_cross_s - 1n)
let new_cross_30fc_ns = 1e9 * (new30_cross_s - 1n)
let new_cross_100fc_ns = 1e9 * (new100_cross_s - 1n)
let old_slope_100fc_mv_ns = old100_slope * 1e-6
let new_slope_100fc_mv_ns = new100_slope * 1e-6
print old_cross_30fc_ns old_cross_100fc_ns old_slope_100fc_mv_ns old_jitter_30fc_ps old_jitter_100fc_ps
print new_cross_30fc_ns new_cross_100fc_ns new_slope_100fc_mv_ns new_jitter_30fc_ps new_jitter_100fc_ps
.endc
.end
