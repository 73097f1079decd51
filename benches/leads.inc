* Supply and ground leads of the macro: 1 nH and 0.5 ohm to vdd, 0.1 nH and 0.05 ohm to ground
vsupply supply 0 {vdd}
lsupply supply supply_lead 1n
rsupply supply_lead vdd 0.5
lground vss ground_lead 0.1n
rground ground_lead 0 0.05
