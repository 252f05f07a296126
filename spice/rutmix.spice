* Rutmix receive front end, top level

* LNA with its match and stage-1 load
.subckt lna_front rf_in out vdd_lna vss vb_q1 vb_q3 twin sense
Xlna vdd_lna vss rf_in rf_c b1 e1 c1 out vb_q1 vb_q3 vdd_lna twin lna
* 5.3 kohm isolates the trim comparator's 1 pF from Q1's base and leaves under 1 fF there; as a
* resistive load on the base it costs 0.07 dB of noise figure
Xsense_iso b1 sense vss rppd w=1u l=20u b=0 m=1
* Lb and Le resonate Q1's input with the pad at 60 GHz; Le sets the 50 ohm real part
Xbase rf_c b1 coil l=220p f=60g q=10
Xemitter e1 vss coil l=20p f=60g q=10
* 106 pH tunes c1, with the drawn wiring, above the band. The HBT corner moves the tank with its
* capacitance and its gain with fT in opposite senses at 60 GHz, which narrows the corner spread.
Xload1 c1 vdd_lna coil l=106p f=60g q=10
.ends lna_front

.subckt rutmix rf_in lo_in if_p if_n trim0 trim1 trim2 trim3 gain_hi auto_zero far_top higher vdd_lna vdd vdd_ctrl vss

* LNA and RF balun
Xfront rf_in lna_out vdd_lna vss vb_q1 vb_q3 twin sense lna_front
* 175 pH tunes the LNA output below the band, so stage 2 falls over the band while stage 1 rises
Xbalun_rf lna_out vdd_lna rf_p rf_n vb_rf balun l=175p f=60g q=10 k=0.8 kh=0.9 cw=10f
* 1 pF at the centre tap, 2.7 ohm at 60 GHz, a kit MIM beside the balun rather than in the drawn core
XCtap vb_rf vss cap_cmim w=26u l=26u m=1

* Mixer core, its degeneration, LO loads and IF tank
Xmixer vdd vss rf_p rf_n e_p e_n vb_rf i_rf lo_p lo_n lob_p lob_n i_lo if_tank_p if_tank_n mixer_core

* RF pair degeneration
* 170 pH is 64 ohm at 60 GHz. With the 15 ohm rppd the emitter sees 72 ohm, over three
* times re + 1/gm at every corner (22 ohm at the slow HBT corner).
Xdegen_coil_p e_p degen_p coil l=170p f=60g q=10 cp=3f
Xdegen_coil_n e_n degen_n coil l=170p f=60g q=10 cp=3f
* 15 ohm of rppd cuts the pair's DC imbalance, and so the LO feedthrough, by 4 dB for 30 mV of
* the 0.48 V stack. The coil adds 6 ohm at DC.
Xdegen_res_p degen_p vss vss rppd w=10u l=0.3u b=0 m=1
Xdegen_res_n degen_n vss vss rppd w=10u l=0.3u b=0 m=1

* LO buffer loads
* 220 pH resonates the two quad bases, the buffer collector and the wire (about 38 fF) at 55 GHz
Xlo_coil_p lob_p vdd coil l=220p f=55g q=10 cp=2f
Xlo_coil_n lob_n vdd coil l=220p f=55g q=10 cp=2f
* The coil alone is 760 ohm at resonance and would drive the buffer into saturation. 38 ohm of
* rppd sets 0.5 V peak differential from the 8 mA tail and damps the 110 GHz common mode.
Xlo_res_p lob_p vdd vss rppd w=8u l=0.9u b=0 m=1
Xlo_res_n lob_n vdd vss rppd w=8u l=0.9u b=0 m=1

* IF tank
* 1.45 nH is 46 ohm at 5 GHz and resonates with 0.70 pF a side
Xtank_coil_p if_tank_p vdd coil l=1.45n f=5g q=10 cp=20f
Xtank_coil_n if_tank_n vdd coil l=1.45n f=5g q=10 cp=20f
* 0.65 pF of MIM plus about 50 fF of coil, quad, wire and IF buffer. A smaller capacitor raises
* the gain but lets the LO feedthrough rise as 1/C.
Xtank_cap_p if_tank_p vdd cap_cmim w=20.8u l=20.8u m=1
Xtank_cap_n if_tank_n vdd cap_cmim w=20.8u l=20.8u m=1
* 173 ohm in parallel with the coil's 450 ohm and the buffer's 3 kohm gives 120 ohm a side, Q of 2.6.
* The slow corners take their last decibel from here, because more current no longer raises their LNA gain.
Xtank_res_p if_tank_p vdd vss rppd w=4u l=2.4u b=0 m=1
Xtank_res_n if_tank_n vdd vss rppd w=4u l=2.4u b=0 m=1

* LO input match and balun
* 108 fF series and 158 fF shunt turn the balun's 5.9 + j43 ohm into 50 ohm at 55 GHz
XClo_series lo_in lo_primary cap_cmim w=8.5u l=8.5u m=1
XClo_shunt lo_in vss cap_cmim w=10.2u l=10.2u m=1
Xbalun_lo lo_primary vss lo_p lo_n vb_lo balun l=100p f=55g q=10 k=0.8 kh=0.9 cw=10f

* IF buffer
Xif vdd vss if_tank_p if_tank_n if_p if_n i_if if_buffer

* Trim comparator, reading Q1's base against the target string
Xcomparator vdd vdd_ctrl vss sense target target_tap far_top auto_zero higher trim_comparator

* Bias
Xbias vdd vss trim0 trim1 trim2 trim3 gain_hi vb_q1 vb_q3 vdd_lna twin i_rf i_lo i_if vb_lo target target_tap bias
.ends rutmix
