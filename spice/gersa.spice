* GERSA macro

.subckt gersa rf_in rf_out vdd vss clk power_down ready
xrf rf_in rf_out vdd vss power_down fast_charge stage_enable gersa_rf
xseq clk power_down fast_charge stage_enable ready vdd vss gersa_seq
.ends gersa
