GERSA bias start-up after a 10 us supply ramp
.include benches/blocks.inc
* Copy a ramps with power_down low. Copy b is held in power-down during the ramp and released at 11 us.

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 0.5

* copy a
vpower_down_a power_down_drive_a 0 0
rpower_down_a power_down_drive_a power_down_a 100
xbias_a vdd 0 power_down_a iref_bias_a gersa_bias
vmeter_a iref_a iref_bias_a 0
xmirror_a vdd 0 iref_a power_down_a fast_charge stage_enable vb_cs1_a vb_cas1_a vb_cs2_a vb_cas2_a gersa_mirror

* copy b
bpower_down_b power_down_drive_b 0 v = time < 11u ? v(supply) : 0
rpower_down_b power_down_drive_b power_down_b 100
xbias_b vdd 0 power_down_b iref_bias_b gersa_bias
vmeter_b iref_b iref_bias_b 0
xmirror_b vdd 0 iref_b power_down_b fast_charge stage_enable vb_cs1_b vb_cas1_b vb_cs2_b vb_cas2_b gersa_mirror

* charging, stages not yet enabled
rfast_charge supply fast_charge 100
rstage_enable stage_enable 0 100

.control
set num_threads=1
tran 10n 13u uic
meas tran iref_a_end avg i(vmeter_a) from=12.5u to=13u
meas tran iref_b_end avg i(vmeter_b) from=12.5u to=13u
let iref_ua = (iref_a_end + iref_b_end - abs(iref_a_end - iref_b_end)) * 0.5e6
let iref_a_ua = iref_a_end * 1e6
let iref_b_ua = iref_b_end * 1e6
echo "ramp_enabled_ua = $&iref_a_ua"
echo "ramp_held_ua = $&iref_b_ua"
echo "iref_ua = $&iref_ua"
.endc
.end
