* Static controls of an enabled gersa_rf, 100 ohm drivers
vpower_down power_down_drive 0 0
rpower_down power_down_drive power_down 100
vfast_charge fast_charge_drive 0 0
rfast_charge fast_charge_drive fast_charge 100
vstage_enable stage_enable_drive 0 {vdd}
rstage_enable stage_enable_drive stage_enable 100
