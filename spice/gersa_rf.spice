* GERSA RF core with its coils

.subckt gersa_rf rf_in rf_out vdd vss power_down fast_charge stage_enable

* bias and mirror
xbias vdd vss power_down iref gersa_bias
xmirror vdd vss iref power_down fast_charge stage_enable vb_cs1 vb_cas1 vb_cs2 vb_cas2 gersa_mirror

* stages
xlna in_match gate1 drain1 vb_cs1 vb_cas1 vss gersa_lna
xdrv gate2 drain2 rf_out vb_cs2 vb_cas2 vss gersa_drv

* decoupling and DC blocks
xdecap vdd vdd_lna vdd_drv in_match gate1 drain1 gate2 vss gersa_decap

* Estimated loads of the routes between drawn blocks
cw_gate1 gate1 vss 20f
cw_drain1 drain1 vss 30f
cw_gate2 gate2 vss 15f
cw_drain2 drain2 vss 30f
cw_rf_out rf_out vss 20f
cw_iref iref vss 20f
cw_vb_cs1 vb_cs1 vss 40f
cw_vb_cas1 vb_cas1 vss 40f
cw_vb_cs2 vb_cs2 vss 40f
cw_vb_cas2 vb_cas2 vss 40f

* Off-core coils, Q of 10 at 2.44 GHz: series R = 2 pi f L / 10
lin rf_in lin_loss 5.8n
rlin lin_loss in_match 8.89
l1 vdd_lna l1_loss 5.6n
rl1 l1_loss drain1 8.59
l2 vdd_drv l2_loss 4.5n
rl2 l2_loss drain2 6.90

.ends gersa_rf
