.subckt board VDD VTHP VTHN IBIAS IN HIT OUT params: threshold=0.025 bias_current=20u

* SUPPLY AND REFERENCES
vsupply supply 0 {vdd}
rsupply supply VDD 1
vbaseline baseline 0 1.10
rbaseline baseline VTHP 50
vthreshold threshold_node 0 {1.10 - threshold}
rthreshold threshold_node VTHN 50

* BIAS CURRENT
ibias 0 IBIAS {bias_current}
rbias IBIAS 0 10meg
cbias IBIAS 0 2p

* SENSOR AND ROUTE
csensor IN 0 10p
croute IN 0 0.1p

* TDC INPUT
vbuffer buffer_supply 0 {vdd}
xbuffer HIT 0 0 buffer_supply buffer_supply OUT sky130_fd_sc_hd__buf_2
cload OUT 0 10f
.ends board
