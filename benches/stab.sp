* rutmix stab bench: LNA two-port from the RF pad to the stage-2 output, both ranges
.include $ROOT/spice/passives.spice
.include $ROOT/spice/rutmix.spice
Vdd vdd 0 {vdd}
Vlna vdd_lna 0 {vdd}
Xfront rf_in lna_out vdd_lna 0 vb_q1 vb_q3 twin sense lna_front
Xbias vdd 0 trim0 trim1 trim2 trim3 gain_hi vb_q1 vb_q3 vdd_lna twin i_rf i_lo i_if vb_lo target target_tap bias
* antenna pad, 30 fF unless a corner sets pad_side
.param pad_side=4.4e-6
XCpad rf_in 0 cap_cmim w={pad_side} l={pad_side} m=1

* the balun primary's inductance feeds the output, whose port sits behind a bias tee
Xfeed lna_out vdd_lna coil l=150p f=60g
Ctee lna_out port2 10p
Vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
Vport2 port2 0 dc 0 ac 0 portnum 2 z0 50

* the mixer and IF buffer references that the bias cell feeds
XQrf i_rf i_rf 0 0 npn13G2 Nx=1
XMlo i_lo i_lo 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 m=1
XMif i_if i_if 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 m=1
XRlo vb_lo 0 0 rppd w=0.5e-6 l=20e-6 b=0 m=1

* code 15 through 1 kohm, the most current and gain that the trim can set; the range is set below
Vtrim0 trim0_drive 0 {vdd_ctrl}
Vtrim1 trim1_drive 0 {vdd_ctrl}
Vtrim2 trim2_drive 0 {vdd_ctrl}
Vtrim3 trim3_drive 0 {vdd_ctrl}
Vgain gain_drive 0 {vdd_ctrl}
Rtrim0 trim0_drive trim0 1k
Rtrim1 trim1_drive trim1 1k
Rtrim2 trim2_drive trim2 1k
Rtrim3 trim3_drive trim3 1k
Rgain gain_drive gain_hi 1k

.control
sp lin 120 1g 120g
wrdata stab_high.txt S_1_1 S_1_2 S_2_1 S_2_2
alter Vgain dc = 0
sp lin 120 1g 120g
wrdata stab_low.txt S_1_1 S_1_2 S_2_1 S_2_2
.endc
.end
