* rutmix step bench: gain of the LNA and RF balun into the mixer's RF pair in both ranges, code 8
.include $ROOT/spice/passives.spice
.include $ROOT/spice/rutmix.spice
Vdd vdd 0 {vdd}
Vlna vdd_lna 0 {vdd}
Xchip rf_in lo_in if_p if_n trim0 trim1 trim2 trim3 gain_hi auto_zero far_top higher vdd_lna vdd vdd_ctrl 0 rutmix
Rif if_p if_n 100
* antenna pad, 30 fF unless a corner sets pad_side
.param pad_side=4.4e-6
XCpad rf_in 0 cap_cmim w={pad_side} l={pad_side} m=1

* RF source behind 50 ohm, LO source at rest
Vrf rf_src 0 dc 0 ac 1
Rrf rf_src rf_in 50
Vlo lo_src 0 0
Rlo lo_src lo_in 50

* code 8 through 1 kohm; high range first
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
ac lin 5 58g 62g
wrdata step_high.txt v(xchip.rf_p) v(xchip.rf_n)
alter Vgain dc = 0
ac lin 5 58g 62g
wrdata step_low.txt v(xchip.rf_p) v(xchip.rf_n)
.endc
.end
