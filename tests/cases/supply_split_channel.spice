.subckt channel IN HIT VTHP VTHN IBIAS VDD VSS
xbias IBIAS VB1 VCAS VBP VBPC VBN VBH VDD VSS bias
xpre IN Y Y PRE REFERENCE VTHP VTHN VB1 VCAS VBP VBPC VDD VSS preamp_core
xdisc PRE REFERENCE HITP HITN VBN VBH VDD VSS discriminator
xd2c HITP HITN HIT VBN VDD VSS d2c
cwire_pre PRE VSS 10f
.ends channel
