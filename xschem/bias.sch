v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=trim0}
C {ipin.sym} -400 120 0 0 {name=p4 lab=trim1}
C {ipin.sym} -400 160 0 0 {name=p5 lab=trim2}
C {ipin.sym} -400 200 0 0 {name=p6 lab=trim3}
C {ipin.sym} -400 240 0 0 {name=p7 lab=gain_hi}
C {opin.sym} -400 280 0 0 {name=p8 lab=vb_q1}
C {opin.sym} -400 320 0 0 {name=p9 lab=vb_q3}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vcas}
C {opin.sym} -400 400 0 0 {name=p11 lab=twin}
C {opin.sym} -400 440 0 0 {name=p12 lab=i_rf}
C {opin.sym} -400 480 0 0 {name=p13 lab=i_lo}
C {opin.sym} -400 520 0 0 {name=p14 lab=i_if}
C {opin.sym} -400 560 0 0 {name=p15 lab=vb_lo}
T {PTAT core: Delta-Vbe of 1 and 8 units over RCORE} -20 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 60 0 0 {name=QA model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=core_base}
C {lab_pin.sym} -20 60 0 0 {name=l2 lab=core_base}
C {lab_pin.sym} 20 90 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l4 lab=vss}
T {unit side of the 1:8 pair, Nx=2 keeps re out of Delta-Vbe} -20 -15 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 60 0 0 {name=QB1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 440 30 0 1 {name=l5 lab=pmos_gate}
C {lab_pin.sym} 400 60 0 0 {name=l6 lab=core_base}
C {lab_pin.sym} 440 90 0 1 {name=l7 lab=core_emitter}
C {lab_pin.sym} 440 60 0 1 {name=l8 lab=vss}
T {one of 8 separate units, M = 8} 400 -15 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 60 0 0 {name=QB2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 860 30 0 1 {name=l9 lab=pmos_gate}
C {lab_pin.sym} 820 60 0 0 {name=l10 lab=core_base}
C {lab_pin.sym} 860 90 0 1 {name=l11 lab=core_emitter}
C {lab_pin.sym} 860 60 0 1 {name=l12 lab=vss}
T {one of 8 separate units, M = 8} 820 -15 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1260 60 0 0 {name=QB3 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1280 30 0 1 {name=l13 lab=pmos_gate}
C {lab_pin.sym} 1240 60 0 0 {name=l14 lab=core_base}
C {lab_pin.sym} 1280 90 0 1 {name=l15 lab=core_emitter}
C {lab_pin.sym} 1280 60 0 1 {name=l16 lab=vss}
T {one of 8 separate units, M = 8} 1240 -15 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 280 0 0 {name=QB4 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 20 250 0 1 {name=l17 lab=pmos_gate}
C {lab_pin.sym} -20 280 0 0 {name=l18 lab=core_base}
C {lab_pin.sym} 20 310 0 1 {name=l19 lab=core_emitter}
C {lab_pin.sym} 20 280 0 1 {name=l20 lab=vss}
T {one of 8 separate units, M = 8} -20 205 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 280 0 0 {name=QB5 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 440 250 0 1 {name=l21 lab=pmos_gate}
C {lab_pin.sym} 400 280 0 0 {name=l22 lab=core_base}
C {lab_pin.sym} 440 310 0 1 {name=l23 lab=core_emitter}
C {lab_pin.sym} 440 280 0 1 {name=l24 lab=vss}
T {one of 8 separate units, M = 8} 400 205 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 280 0 0 {name=QB6 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 860 250 0 1 {name=l25 lab=pmos_gate}
C {lab_pin.sym} 820 280 0 0 {name=l26 lab=core_base}
C {lab_pin.sym} 860 310 0 1 {name=l27 lab=core_emitter}
C {lab_pin.sym} 860 280 0 1 {name=l28 lab=vss}
T {one of 8 separate units, M = 8} 820 205 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1260 280 0 0 {name=QB7 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1280 250 0 1 {name=l29 lab=pmos_gate}
C {lab_pin.sym} 1240 280 0 0 {name=l30 lab=core_base}
C {lab_pin.sym} 1280 310 0 1 {name=l31 lab=core_emitter}
C {lab_pin.sym} 1280 280 0 1 {name=l32 lab=vss}
T {one of 8 separate units, M = 8} 1240 205 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 500 0 0 {name=QB8 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 20 470 0 1 {name=l33 lab=pmos_gate}
C {lab_pin.sym} -20 500 0 0 {name=l34 lab=core_base}
C {lab_pin.sym} 20 530 0 1 {name=l35 lab=core_emitter}
C {lab_pin.sym} 20 500 0 1 {name=l36 lab=vss}
T {one of 8 separate units, M = 8} -20 425 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 500 0 0 {name=RCORE w=1u l=10.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 470 0 0 {name=l37 lab=core_emitter}
C {lab_pin.sym} 420 530 0 0 {name=l38 lab=vss}
T {Vt ln8 / R, 20 uA at 27 C} 400 425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 500 0 0 {name=MPD w=40u l=1.0u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 470 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 820 500 0 0 {name=l40 lab=pmos_gate}
C {lab_pin.sym} 860 530 0 1 {name=l41 lab=pmos_gate}
C {lab_pin.sym} 860 500 0 1 {name=l42 lab=vdd}
T {core mirror diode, weak inversion keeps QB out of saturation} 820 425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 500 0 0 {name=MPA w=40u l=1.0u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 470 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1240 500 0 0 {name=l44 lab=pmos_gate}
C {lab_pin.sym} 1280 530 0 1 {name=l45 lab=core_base}
C {lab_pin.sym} 1280 500 0 1 {name=l46 lab=vdd}
T {core mirror output into QA} 1240 425 0 0 0.2 0.2 {}
T {Start-up: kicks the core mirror while the NMOS line is dead} -20 820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 940 0 0 {name=MSPULL w=0.5u l=20.0u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 910 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} -20 940 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 20 970 0 1 {name=l49 lab=startup_gate}
C {lab_pin.sym} 20 940 0 1 {name=l50 lab=vdd}
T {weak pull-up, 0.3 uA once started} -20 865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 940 0 0 {name=MSSENSE w=4.0u l=3.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 910 0 1 {name=l51 lab=startup_gate}
C {lab_pin.sym} 400 940 0 0 {name=l52 lab=nmos_gate}
C {lab_pin.sym} 440 970 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 440 940 0 1 {name=l54 lab=vss}
T {4 uA copy of the NMOS line, outpulls MSPULL once the core runs} 400 865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 940 0 0 {name=MSKICK w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 910 0 1 {name=l55 lab=pmos_gate}
C {lab_pin.sym} 820 940 0 0 {name=l56 lab=startup_gate}
C {lab_pin.sym} 860 970 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 860 940 0 1 {name=l58 lab=vss}
T {pulls the core mirror on while the core is dead} 820 865 0 0 0.2 0.2 {}
T {NMOS reference line} -20 1040 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1160 0 0 {name=MPN w=40u l=1.0u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} -20 1160 0 0 {name=l60 lab=pmos_gate}
C {lab_pin.sym} 20 1190 0 1 {name=l61 lab=nmos_gate}
C {lab_pin.sym} 20 1160 0 1 {name=l62 lab=vdd}
T {core current copy for the NMOS line} -20 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1160 0 0 {name=MNREF w=20.0u l=3.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1130 0 1 {name=l63 lab=nmos_gate}
C {lab_pin.sym} 400 1160 0 0 {name=l64 lab=nmos_gate}
C {lab_pin.sym} 440 1190 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 440 1160 0 1 {name=l66 lab=vss}
T {NMOS line diode, 1 uA per um of DAC width} 400 1085 0 0 0.2 0.2 {}
T {Trim DAC: 10 + 3 code half-units of 1 uA, switched on the drain side} -20 1260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1380 0 0 {name=MDBASE w=10.0u l=3.0u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1350 0 1 {name=l67 lab=dac_sum}
C {lab_pin.sym} -20 1380 0 0 {name=l68 lab=nmos_gate}
C {lab_pin.sym} 20 1410 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 20 1380 0 1 {name=l70 lab=vss}
T {10 fixed half-units, 10 uA at code 0} -20 1305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1380 0 0 {name=MDU0 w=3.0u l=3.0u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1350 0 1 {name=l71 lab=dac_bit0}
C {lab_pin.sym} 400 1380 0 0 {name=l72 lab=nmos_gate}
C {lab_pin.sym} 440 1410 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 440 1380 0 1 {name=l74 lab=vss}
T {3 half-units for trim0} 400 1305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1380 0 0 {name=MDS0 w=10.0u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1350 0 1 {name=l75 lab=dac_sum}
C {lab_pin.sym} 820 1380 0 0 {name=l76 lab=trim0}
C {lab_pin.sym} 860 1410 0 1 {name=l77 lab=dac_bit0}
C {lab_pin.sym} 860 1380 0 1 {name=l78 lab=vss}
T {drain-side switch, the pin drives its gate only} 820 1305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1380 0 0 {name=MDU1 w=6.0u l=3.0u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1350 0 1 {name=l79 lab=dac_bit1}
C {lab_pin.sym} 1240 1380 0 0 {name=l80 lab=nmos_gate}
C {lab_pin.sym} 1280 1410 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 1280 1380 0 1 {name=l82 lab=vss}
T {6 half-units for trim1} 1240 1305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1600 0 0 {name=MDS1 w=10.0u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l83 lab=dac_sum}
C {lab_pin.sym} -20 1600 0 0 {name=l84 lab=trim1}
C {lab_pin.sym} 20 1630 0 1 {name=l85 lab=dac_bit1}
C {lab_pin.sym} 20 1600 0 1 {name=l86 lab=vss}
T {drain-side switch, the pin drives its gate only} -20 1525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1600 0 0 {name=MDU2 w=12.0u l=3.0u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1570 0 1 {name=l87 lab=dac_bit2}
C {lab_pin.sym} 400 1600 0 0 {name=l88 lab=nmos_gate}
C {lab_pin.sym} 440 1630 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 440 1600 0 1 {name=l90 lab=vss}
T {12 half-units for trim2} 400 1525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1600 0 0 {name=MDS2 w=10.0u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1570 0 1 {name=l91 lab=dac_sum}
C {lab_pin.sym} 820 1600 0 0 {name=l92 lab=trim2}
C {lab_pin.sym} 860 1630 0 1 {name=l93 lab=dac_bit2}
C {lab_pin.sym} 860 1600 0 1 {name=l94 lab=vss}
T {drain-side switch, the pin drives its gate only} 820 1525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1600 0 0 {name=MDU3 w=24.0u l=3.0u ng=24 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1570 0 1 {name=l95 lab=dac_bit3}
C {lab_pin.sym} 1240 1600 0 0 {name=l96 lab=nmos_gate}
C {lab_pin.sym} 1280 1630 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 1280 1600 0 1 {name=l98 lab=vss}
T {24 half-units for trim3} 1240 1525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1820 0 0 {name=MDS3 w=10.0u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l99 lab=dac_sum}
C {lab_pin.sym} -20 1820 0 0 {name=l100 lab=trim3}
C {lab_pin.sym} 20 1850 0 1 {name=l101 lab=dac_bit3}
C {lab_pin.sym} 20 1820 0 1 {name=l102 lab=vss}
T {drain-side switch, the pin drives its gate only} -20 1745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1820 0 0 {name=MPDAC w=20u l=0.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1790 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 400 1820 0 0 {name=l104 lab=dac_sum}
C {lab_pin.sym} 440 1850 0 1 {name=l105 lab=dac_sum}
C {lab_pin.sym} 440 1820 0 1 {name=l106 lab=vdd}
T {DAC mirror diode} 400 1745 0 0 0.2 0.2 {}
T {vb_q1: diode-connected Q1 replica at Q1's current density} -20 1920 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2040 0 0 {name=MPQ1 w=654u l=0.5u ng=65 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2010 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} -20 2040 0 0 {name=l108 lab=dac_sum}
C {lab_pin.sym} 20 2070 0 1 {name=l109 lab=vb_q1}
C {lab_pin.sym} 20 2040 0 1 {name=l110 lab=vdd}
T {32.7 times the DAC, one of Q1's four units plus the base currents} -20 1965 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 2040 0 0 {name=QR1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 440 2010 0 1 {name=l111 lab=rep1_collector}
C {lab_pin.sym} 400 2040 0 0 {name=l112 lab=rep1_base}
C {lab_pin.sym} 440 2070 0 1 {name=l113 lab=rep1_emitter}
C {lab_pin.sym} 440 2040 0 1 {name=l114 lab=vss}
T {Q1 replica at Q1's current density} 400 1965 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 2040 0 0 {name=RCB1 w=1u l=15.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 2010 0 0 {name=l115 lab=vb_q1}
C {lab_pin.sym} 840 2070 0 0 {name=l116 lab=rep1_base}
T {4x the LNA feed, same drop as Q1's} 820 1965 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 2040 0 0 {name=RC1 w=2.0u l=0.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 2010 0 0 {name=l117 lab=vb_q1}
C {lab_pin.sym} 1260 2070 0 0 {name=l118 lab=rep1_collector}
T {drops the replica Vce towards Q1's} 1240 1965 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 2260 0 0 {name=RE1 w=10u l=3u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2230 0 0 {name=l119 lab=rep1_emitter}
C {lab_pin.sym} 0 2290 0 0 {name=l120 lab=vss}
T {3 ohm, 4x the 0.75 ohm DC resistance of the 20 pH emitter coil} -20 2185 0 0 0.2 0.2 {}
T {vb_q3: diode-connected Q3 replica, half density, Vt ln2 added in RCB3} -20 2360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2480 0 0 {name=MPQ3 w=500u l=1.0u ng=50 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2450 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} -20 2480 0 0 {name=l122 lab=pmos_gate}
C {lab_pin.sym} 20 2510 0 1 {name=l123 lab=vb_q3}
C {lab_pin.sym} 20 2480 0 1 {name=l124 lab=vdd}
T {250 uA from the PTAT line, about Q3/16; the trim does not move stage 2} -20 2405 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 2480 0 0 {name=QR3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 440 2450 0 1 {name=l125 lab=vb_q3}
C {lab_pin.sym} 400 2480 0 0 {name=l126 lab=rep3_base}
C {lab_pin.sym} 440 2510 0 1 {name=l127 lab=rep3_emitter}
C {lab_pin.sym} 440 2480 0 1 {name=l128 lab=vss}
T {Q3 replica at half Q3's density} 400 2405 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 2480 0 0 {name=RCB3 w=1u l=62.0u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 2450 0 0 {name=l129 lab=vb_q3}
C {lab_pin.sym} 840 2510 0 0 {name=l130 lab=rep3_base}
T {16x the LNA feed} 820 2405 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 2480 0 0 {name=RE3 w=1.0u l=1.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 2450 0 0 {name=l131 lab=rep3_emitter}
C {lab_pin.sym} 1260 2510 0 0 {name=l132 lab=vss}
T {16x the 30 ohm degeneration} 1240 2405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2700 0 0 {name=MNOFF w=2.74u l=3.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2670 0 1 {name=l133 lab=rep3_base}
C {lab_pin.sym} -20 2700 0 0 {name=l134 lab=nmos_gate}
C {lab_pin.sym} 20 2730 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 20 2700 0 1 {name=l136 lab=vss}
T {PTAT drop in RCB3 makes up the replica's lower density and re} -20 2625 0 0 0.2 0.2 {}
T {PTAT outputs} -20 2800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2920 0 0 {name=MPRF w=400u l=1.0u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2890 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} -20 2920 0 0 {name=l138 lab=pmos_gate}
C {lab_pin.sym} 20 2950 0 1 {name=l139 lab=i_rf}
C {lab_pin.sym} 20 2920 0 1 {name=l140 lab=vdd}
T {10x core, 200 uA} -20 2845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 2920 0 0 {name=MPLO w=800u l=1.0u ng=80 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2890 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 400 2920 0 0 {name=l142 lab=pmos_gate}
C {lab_pin.sym} 440 2950 0 1 {name=l143 lab=i_lo}
C {lab_pin.sym} 440 2920 0 1 {name=l144 lab=vdd}
T {20x core, 400 uA} 400 2845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2920 0 0 {name=MPIF w=600u l=1.0u ng=60 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2890 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 820 2920 0 0 {name=l146 lab=pmos_gate}
C {lab_pin.sym} 860 2950 0 1 {name=l147 lab=i_if}
C {lab_pin.sym} 860 2920 0 1 {name=l148 lab=vdd}
T {15x core, 300 uA} 820 2845 0 0 0.2 0.2 {}
T {vb_lo: a Vbe share plus a PTAT drop below vdd, flipped follower} -20 3020 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 3140 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 3110 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} -20 3140 0 0 {name=l150 lab=vdd}
C {lab_pin.sym} 20 3170 0 1 {name=l151 lab=lo_diode}
C {lab_pin.sym} 20 3140 0 1 {name=l152 lab=vss}
T {Vbe for the CTAT share of the vb_lo drop} -20 3065 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 3140 0 0 {name=MNLD w=25.0u l=3.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 3110 0 1 {name=l153 lab=lo_diode}
C {lab_pin.sym} 400 3140 0 0 {name=l154 lab=nmos_gate}
C {lab_pin.sym} 440 3170 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 440 3140 0 1 {name=l156 lab=vss}
T {bias of QD and the divider} 400 3065 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 3140 0 0 {name=RLO1 w=1u l=40.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 3110 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 840 3170 0 0 {name=l158 lab=lo_ref}
T {upper divider leg} 820 3065 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 3140 0 0 {name=RLO2 w=1u l=128.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 3110 0 0 {name=l159 lab=lo_ref}
C {lab_pin.sym} 1260 3170 0 0 {name=l160 lab=lo_diode}
T {lower divider leg, sets the Vbe share} 1240 3065 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3360 0 0 {name=MLOREF w=40u l=1.0u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3330 0 1 {name=l161 lab=lo_ref}
C {lab_pin.sym} -20 3360 0 0 {name=l162 lab=lo_gate}
C {lab_pin.sym} 20 3390 0 1 {name=l163 lab=lo_gate}
C {lab_pin.sym} 20 3360 0 1 {name=l164 lab=lo_ref}
T {matches MLOF, so vb_lo sits at lo_ref} -20 3285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 3360 0 0 {name=MNLOREF w=10.0u l=3.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 3330 0 1 {name=l165 lab=lo_gate}
C {lab_pin.sym} 400 3360 0 0 {name=l166 lab=nmos_gate}
C {lab_pin.sym} 440 3390 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 440 3360 0 1 {name=l168 lab=vss}
T {PTAT sink, its drop in RLO1 || RLO2 is the PTAT share} 400 3285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 3360 0 0 {name=MLOF w=40u l=1.0u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 3330 0 1 {name=l169 lab=vb_lo}
C {lab_pin.sym} 820 3360 0 0 {name=l170 lab=lo_gate}
C {lab_pin.sym} 860 3390 0 1 {name=l171 lab=lo_fold}
C {lab_pin.sym} 860 3360 0 1 {name=l172 lab=vb_lo}
T {flipped follower, low output impedance} 820 3285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 3360 0 0 {name=MNLOF w=10.0u l=3.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 3330 0 1 {name=l173 lab=lo_fold}
C {lab_pin.sym} 1240 3360 0 0 {name=l174 lab=nmos_gate}
C {lab_pin.sym} 1280 3390 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 1280 3360 0 1 {name=l176 lab=vss}
T {follower bias, equal to MNLOREF} 1240 3285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3580 0 0 {name=MLOOUT w=40u l=0.5u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3550 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} -20 3580 0 0 {name=l178 lab=lo_fold}
C {lab_pin.sym} 20 3610 0 1 {name=l179 lab=vb_lo}
C {lab_pin.sym} 20 3580 0 1 {name=l180 lab=vdd}
T {sources the LO base current, up to 30 uA} -20 3505 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 3580 0 0 {name=CLO model=cap_cmim w=58.0u l=58.0u m=1 spiceprefix=X}
C {lab_pin.sym} 420 3550 0 0 {name=l181 lab=lo_zero}
C {lab_pin.sym} 420 3610 0 0 {name=l182 lab=vss}
T {vb_lo bypass for the LO pair} 400 3505 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 3580 0 0 {name=RZ w=1u l=14.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 3550 0 0 {name=l183 lab=vb_lo}
C {lab_pin.sym} 840 3610 0 0 {name=l184 lab=lo_zero}
T {3.8 kohm: zero with CLO at 8 MHz, under the loop crossover} 820 3505 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 3580 0 0 {name=CF model=cap_cmim w=26.0u l=26.0u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 3550 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 1260 3610 0 0 {name=l186 lab=lo_fold}
T {dominant pole of the follower loop} 1240 3505 0 0 0.2 0.2 {}
T {Gain-range switch} -20 3900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4020 0 0 {name=MLSN w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3990 0 1 {name=l187 lab=gain_bar}
C {lab_pin.sym} -20 4020 0 0 {name=l188 lab=gain_hi}
C {lab_pin.sym} 20 4050 0 1 {name=l189 lab=vss}
C {lab_pin.sym} 20 4020 0 1 {name=l190 lab=vss}
T {level shift from vdd_ctrl levels} -20 3945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 4020 0 0 {name=MLSP w=0.5u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 3990 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 400 4020 0 0 {name=l192 lab=vss}
C {lab_pin.sym} 440 4050 0 1 {name=l193 lab=gain_bar}
C {lab_pin.sym} 440 4020 0 1 {name=l194 lab=vdd}
T {weak load, 0.5 uA when gain_hi = 1} 400 3945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 4020 0 0 {name=MINP w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 3990 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 820 4020 0 0 {name=l196 lab=gain_bar}
C {lab_pin.sym} 860 4050 0 1 {name=l197 lab=gain_vdd}
C {lab_pin.sym} 860 4020 0 1 {name=l198 lab=vdd}
T {inverter on vdd} 820 3945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 4020 0 0 {name=MINN w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 3990 0 1 {name=l199 lab=gain_vdd}
C {lab_pin.sym} 1240 4020 0 0 {name=l200 lab=gain_bar}
C {lab_pin.sym} 1280 4050 0 1 {name=l201 lab=vss}
C {lab_pin.sym} 1280 4020 0 1 {name=l202 lab=vss}
T {inverter on vdd} 1240 3945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4240 0 0 {name=MTP w=100u l=0.45u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4210 0 1 {name=l203 lab=vcas}
C {lab_pin.sym} -20 4240 0 0 {name=l204 lab=gain_vdd}
C {lab_pin.sym} 20 4270 0 1 {name=l205 lab=twin}
C {lab_pin.sym} 20 4240 0 1 {name=l206 lab=vcas}
T {ties twin to vcas, about 1 mV at 12 uA} -20 4165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 4240 0 0 {name=MTN w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 4210 0 1 {name=l207 lab=twin}
C {lab_pin.sym} 400 4240 0 0 {name=l208 lab=gain_vdd}
C {lab_pin.sym} 440 4270 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 440 4240 0 1 {name=l210 lab=vss}
T {holds twin at vss in the high range} 400 4165 0 0 0.2 0.2 {}
