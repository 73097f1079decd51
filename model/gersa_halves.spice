* GERSA RF core cut at the driver gate

* Input half: the input stage up to the driver gate, with Ccc
.subckt gersa_front rf_in gate2 vdd vss power_down fast_charge stage_enable
xbias vdd vss power_down iref gersa_bias
xmirror vdd vss iref power_down fast_charge stage_enable vb_cs1 vb_cas1 vb_cs2 vb_cas2 gersa_mirror
xlna in_match gate1 drain1 vb_cs1 vb_cas1 vss gersa_lna
xdecap vdd vdd_lna vdd_drv in_match gate1 drain1 gate2 vss gersa_decap
cw_gate1 gate1 vss 20f
cw_drain1 drain1 vss 30f
cw_iref iref vss 20f
cw_vb_cs1 vb_cs1 vss 40f
cw_vb_cas1 vb_cas1 vss 40f
cw_vb_cs2 vb_cs2 vss 40f
cw_vb_cas2 vb_cas2 vss 40f
lin rf_in lin_loss 5.8n
rlin lin_loss in_match 8.89
l1 vdd_lna l1_loss 5.6n
rl1 l1_loss drain1 8.59
.ends gersa_front

* Output half: the driver from its gate, fed by the same decoupling.
* The decoupling's input-side nodes are tied off through 1 Gohm, because
* here they hang on capacitors only.
.subckt gersa_back gate2 rf_out vdd vss power_down fast_charge stage_enable
xbias vdd vss power_down iref gersa_bias
xmirror vdd vss iref power_down fast_charge stage_enable vb_cs1 vb_cas1 vb_cs2 vb_cas2 gersa_mirror
xdrv gate2 drain2 rf_out vb_cs2 vb_cas2 vss gersa_drv
xdecap vdd vdd_lna vdd_drv in_match gate1 drain1 unused_gate2 vss gersa_decap
rtie_in_match in_match vss 1g
rtie_gate1 gate1 vss 1g
rtie_drain1 drain1 vss 1g
rtie_gate2 unused_gate2 vss 1g
cw_gate2 gate2 vss 15f
cw_drain2 drain2 vss 30f
cw_rf_out rf_out vss 20f
cw_iref iref vss 20f
cw_vb_cs1 vb_cs1 vss 40f
cw_vb_cas1 vb_cas1 vss 40f
cw_vb_cs2 vb_cs2 vss 40f
cw_vb_cas2 vb_cas2 vss 40f
l2 vdd_drv l2_loss 4.5n
rl2 l2_loss drain2 6.90
.ends gersa_back
