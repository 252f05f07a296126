* rutmix lo_ft bench: LO feedthrough at the IF output, code 8, RF source off
.include $ROOT/spice/passives.spice
.include $ROOT/spice/rutmix.spice
.param record=200p
Vdd vdd 0 {vdd}
Vlna vdd_lna 0 {vdd}
Xchip rf_in lo_in if_p if_n trim0 trim1 trim2 trim3 gain_hi auto_zero far_top higher vdd_lna vdd vdd_ctrl 0 rutmix
Rif if_p if_n 100
* antenna pad, 30 fF unless a corner sets pad_side
.param pad_side=4.4e-6
XCpad rf_in 0 cap_cmim w={pad_side} l={pad_side} m=1

* sources behind 50 ohm, RF off
Vrf rf_src 0 0
Rrf rf_src rf_in 50
Blo lo_src 0 v = 0.632*min(time/{record},1)*sin(2*pi*55g*time)
Rlo lo_src lo_in 50

* code 8, high range, through 1 kohm
Vtrim0 trim0_drive 0 0
Vtrim1 trim1_drive 0 0
Vtrim2 trim2_drive 0 0
Vtrim3 trim3_drive 0 {vdd_ctrl}
Vgain gain_drive 0 {vdd_ctrl}
* search pins idle, the comparator resting in auto-zero
Vctrl vdd_ctrl 0 {vdd_ctrl}
Rzero auto_zero vdd_ctrl 1k
Rfar far_top 0 1k
Rtrim0 trim0_drive trim0 1k
Rtrim1 trim1_drive trim1 1k
Rtrim2 trim2_drive trim2 1k
Rtrim3 trim3_drive trim3 1k
Rgain gain_drive gain_hi 1k

.control
save v(if_p) v(if_n)
tran 0.5p 2.4n 1.998n 0.5p
wrdata lo_ft.txt v(if_p) v(if_n)
.endc
.end
