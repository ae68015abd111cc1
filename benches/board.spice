.subckt board VDD VTHP VTHN IBIAS IN HIT OUT params: threshold=0.025 bias_current=20u supply_ac=0
+ reference_ac=0 supply_step=0 step_up=60n step_down=160n

* SUPPLY AND REFERENCES
* Only the supply bench sets supply_ac, reference_ac and supply_step; at zero they change nothing.
* The step, 1 ns up and 1 ns down, is a behavioural source because a PWL source would put its
* breakpoints into every bench. ngspice writes a braced sum into a B source without brackets, so
* each time offset is bracketed here.
vsupply supply 0 dc {vdd} ac {supply_ac}
bsupply_step stepped supply v={supply_step / 1n} * (uramp(time - {step_up}) - uramp(time - ({step_up} + 1n))
+ - uramp(time - {step_down}) + uramp(time - ({step_down} + 1n)))
rsupply stepped VDD 1
vripple ripple 0 dc 0 ac {reference_ac}
vbaseline baseline ripple 1.10
rbaseline baseline VTHP 50
vthreshold threshold_node ripple {1.10 - threshold}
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
