* Discriminator block for the model fit: discriminator, d2c and the TDC buffer from shaped pulses at PRE.
.include ../board.spice
.include ../../spice/discriminator.spice

xboard vdd vthp vthn ibias in hit out board
xbias ibias vb1 vcas vbp vbpc vbn vbh vdd 0 bias
xdisc pre vthn hitp hitn vbn vbh vdd 0 discriminator
xd2c hitp hitn hit vbn vdd 0 d2c
rin in 0 1k

* WIRE LOADS
cwire_hitp hitp 0 5f
cwire_hitn hitn 0 5f
cwire_hit hit 0 5f
cwire_vbn vbn 0 30f
cwire_vbh vbh 0 20f

* SHAPED PULSES
* A triangle of 2.1 ns up and down through poles of 2 ns and 1 ns gives PRE's shape; amp scales
* each triangle so that the shaped peak below the baseline equals the written level.
.param amp = 2262u
ishape 0 shape1 pwl(0 0
+ 20n 0 22.1n {0.030*amp} 24.2n 0 70n 0 72.1n {0.035*amp} 74.2n 0
+ 120n 0 122.1n {0.045*amp} 124.2n 0 170n 0 172.1n {0.060*amp} 174.2n 0
+ 220n 0 222.1n {0.090*amp} 224.2n 0 270n 0 272.1n {0.130*amp} 274.2n 0
+ 320n 0 322.1n {0.200*amp} 324.2n 0 370n 0 372.1n {0.300*amp} 374.2n 0
+ 420n 0 422.1n {0.450*amp} 424.2n 0 470n 0 472.1n {0.600*amp} 474.2n 0
+ 520n 0 522.1n {0.680*amp} 524.2n 0)
rshape1 shape1 0 1k
cshape1 shape1 0 2p
eshape2 shape2_source 0 shape1 0 1
rshape2 shape2_source shape2 1k
cshape2 shape2 0 1p

* HYSTERESIS SWEEP
* PRE falls past VTHN at 0.05 mV/ns and comes back, 15 mV either side of the threshold.
vbase base 0 pwl(0 1.1 580n 1.1 581n {1.115 - threshold} 1181n {1.085 - threshold} 1781n {1.115 - threshold} 1782n 1.1)
.param threshold = 0.025
epre pre_source base 0 shape2 1
rpre pre_source pre 50

* The hysteresis latch starts idle, so that the operating point is not metastable.
.nodeset v(xdisc.s3p)=1.3 v(xdisc.s3n)=1.75

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pre) v(vthn) v(hit) v(out)
tran 5p 1800n 0 10p
wrdata discriminator.txt v(pre) v(vthn) v(hit) v(out)
.endc
