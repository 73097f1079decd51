* Supply and ground leads of the macro: 1 nH and 0.5 ohm to vdd, 0.1 nH and 0.05 ohm to ground
* The ground inductance is a parameter, so that a run can sweep it (--at ground_inductance=...)
.param ground_inductance = 0.1n
vsupply supply 0 {vdd}
lsupply supply supply_lead 1n
rsupply supply_lead vdd 0.5
lground vss ground_lead {ground_inductance}
rground ground_lead 0 0.05
