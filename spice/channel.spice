.subckt channel IN HIT VTHP VTHN IBIAS VDD VSS
xbias IBIAS VB1 VCAS VBP VBPC VBN VBH VDD VSS bias
xclamp_bias VBN VCL VDD VSS clamp_bias
xpre IN Y Y PRE REFERENCE AC AC_REPLICA VB1 VCAS VBP VBPC VCL VDD VSS preamp_core
xrestorer PRE REFERENCE AC AC_REPLICA VTHP VTHN VBN VDD VSS restorer
xdisc PRE REFERENCE HITP HITN VBN VBH VDD VSS discriminator
xd2c HITP HITN HIT VBN VDD VSS d2c

* WIRE LOADS
* Estimated route capacitance of each net between cells, until the channel is drawn as one block.
* PRE and REFERENCE each run about 60 um from the core's right column to the input pair.
cwire_pre PRE VSS 10f
cwire_reference REFERENCE VSS 10f
* AC and its copy each run about 60 um from the core's right column to the restorer.
cwire_ac AC VSS 10f
cwire_ac_replica AC_REPLICA VSS 10f
cwire_hitp HITP VSS 5f
cwire_hitn HITN VSS 5f
cwire_hit HIT VSS 5f
cwire_vb1 VB1 VSS 20f
cwire_vcas VCAS VSS 20f
cwire_vbp VBP VSS 20f
cwire_vbpc VBPC VSS 20f
cwire_vbn VBN VSS 30f
cwire_vbh VBH VSS 20f
cwire_vcl VCL VSS 20f
.ends channel
