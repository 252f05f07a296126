* Rutmix bias start-up after a supply ramp from 0 V

.param ramp=10n

* supply, ramped from 0 V
Vsupply vdd 0 PWL(0 0 {ramp} {vdd})

* trim code 8 and gain_hi = 1 through 1 kohm, as the host drives them
Vtrim0 trim0_src 0 0
Vtrim1 trim1_src 0 0
Vtrim2 trim2_src 0 0
Vtrim3 trim3_src 0 {vdd_ctrl}
Vgain gain_src 0 {vdd_ctrl}
XRtrim0 trim0_src t0 0 rppd w=1u l=3.62u m=1 b=0
XRtrim1 trim1_src t1 0 rppd w=1u l=3.62u m=1 b=0
XRtrim2 trim2_src t2 0 rppd w=1u l=3.62u m=1 b=0
XRtrim3 trim3_src t3 0 rppd w=1u l=3.62u m=1 b=0
XRgain gain_src gh 0 rppd w=1u l=3.62u m=1 b=0

* the cell; vcas sits on the LNA supply, which is vdd here
Xbias vdd 0 t0 t1 t2 t3 gh vb_q1 vb_q3 vdd twin i_rf i_lo i_if vb_lo target target_tap bias

* LNA stage 1: Q1 with its 1 kohm feed and 0.75 ohm emitter coil, main cascode and twin
XRfeed1 vb_q1 q1_base 0 rppd w=1u l=3.62u m=1 b=0
XQ1 q1_collector q1_base q1_emitter 0 npn13G2 Nx=4
XRcoil1 q1_emitter 0 0 rsil w=40u l=3u m=1 b=0
XQmain1 vdd vdd q1_collector 0 npn13G2 Nx=2
XQmain2 vdd vdd q1_collector 0 npn13G2 Nx=2
XQtwin1 vdd twin q1_collector 0 npn13G2 Nx=2
XQtwin2 vdd twin q1_collector 0 npn13G2 Nx=2
XQtwin3 vdd twin q1_collector 0 npn13G2 Nx=2
XQtwin4 vdd twin q1_collector 0 npn13G2 Nx=2
XQtwin5 vdd twin q1_collector 0 npn13G2 Nx=2
XQtwin6 vdd twin q1_collector 0 npn13G2 Nx=2
XQtwin7 vdd twin q1_collector 0 npn13G2 Nx=2
XQtwin8 vdd twin q1_collector 0 npn13G2 Nx=2
XQtwin9 vdd twin q1_collector 0 npn13G2 Nx=2
XQtwin10 vdd twin q1_collector 0 npn13G2 Nx=2
XCtwin twin 0 cap_cmim w=25.8u l=25.8u m=1

* LNA stage 2: Q3 with its 1 kohm feed, 30 ohm emitter rppd and cascode
XRfeed3 vb_q3 q3_base 0 rppd w=1u l=3.62u m=1 b=0
XQ3 q3_collector q3_base q3_emitter 0 npn13G2 Nx=8
XRdegen3 q3_emitter 0 0 rppd w=6u l=0.42u m=1 b=0
XQcascode3 vdd vdd q3_collector 0 npn13G2 Nx=8

* mixer: RF-pair diode reference, LO tail diode with its tail and the LO buffer pair
XQrfdiode i_rf i_rf rf_emitter 0 npn13G2 Nx=1
XRrfdiode rf_emitter 0 0 rppd w=1u l=1.2u m=1 b=0
XMlodiode i_lo i_lo 0 0 sg13_lv_nmos w=20u l=0.5u ng=4 m=1
XMlotail lo_tail i_lo 0 0 sg13_lv_nmos w=400u l=0.5u ng=80 m=1
XQlo1 vdd vb_lo lo_tail 0 npn13G2 Nx=2
XQlo2 vdd vb_lo lo_tail 0 npn13G2 Nx=2

* IF buffer diode
XMifdiode i_if i_if 0 0 sg13_lv_nmos w=15u l=0.5u ng=3 m=1

* lone core resistor, same w and l as in the cell, for R
Vrsense rsense 0 50m
XRsense rsense 0 0 rppd w=1u l=10.4u m=1 b=0

* deck temperature
Btemp deck_temp 0 v=temper

.options method=gear reltol=1e-4
.control
save v(xbias.core_emitter) v(deck_temp) vrsense#branch

* fast ramp, then 3 us to settle
tran 1n 3u 0 0.5n
let last = length(time) - 1
let r = -0.05/vrsense#branch[last]
let vt = 1.380649e-23*(v(deck_temp)[last] + 273.15)/1.602176634e-19
let iref = v(xbias.core_emitter)[last]/r
let err_fast = 100*abs(iref/(vt*ln(8)/r) - 1)
* a run that stopped early counts as a dead reference
if time[last] < 2.999u
  let err_fast = 1000
end
set err_fast = "$&err_fast"

* slow ramp, then 5 us to settle
alterparam ramp=10u
reset
tran 10n 15u 0 20n
let last = length(time) - 1
let r = -0.05/vrsense#branch[last]
let vt = 1.380649e-23*(v(deck_temp)[last] + 273.15)/1.602176634e-19
let iref = v(xbias.core_emitter)[last]/r
let err_slow = 100*abs(iref/(vt*ln(8)/r) - 1)
if time[last] < 14.999u
  let err_slow = 1000
end

* worse of the two
let err = err_slow
if $err_fast > err_slow
  let err = $err_fast
end
echo "ramps: fast $err_fast %, slow $&err_slow %"
echo "iref_error_pct = $&err"
.endc
.end
