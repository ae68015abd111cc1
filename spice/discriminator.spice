.subckt discriminator PRE VTHN HITP HITN VBN VBH VDD VSS

* GAIN STAGES
x1 VTHN PRE S1P S1N VBN VDD VSS disc_input
x2 S1P S1N S2P S2N VBN VDD VSS disc_stage
x3 S2P S2N S3P S3N VBN VDD VSS disc_stage
x4 S3P S3N HITP HITN VBN VDD VSS disc_stage

* HYSTERESIS ON STAGE 3
* On stage 3 the input-referred hysteresis is divided by two stage gains, so the cross pair can
* run at a loop gain near 3, where the hysteresis holds over the corners.
xhyst S3P S3N VBH VSS disc_hyst

* WIRE LOAD ESTIMATES
* Estimated 5 fF for each short route between stages, to be removed once the block is drawn.
cw1p S1P VSS 5f
cw1n S1N VSS 5f
cw2p S2P VSS 5f
cw2n S2N VSS 5f
cw3p S3P VSS 5f
cw3n S3N VSS 5f

.ends
