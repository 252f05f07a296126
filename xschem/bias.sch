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
C {opin.sym} -400 600 0 0 {name=p16 lab=target}
C {opin.sym} -400 640 0 0 {name=p17 lab=target_tap}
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
T {Trim DAC: I(code) = I(0) r^code, two switched-ratio mirrors of two bits each} -20 1260 0 0 0.3 0.3 {}
T {Each stage multiplies by (1 + (r^a - 1) b1)(1 + (r^b - 1) b2), built as three switched devices, so every code is r times the one below} -20 1300 0 0 0.2 0.2 {}
C {code.sym} 1700 1260 0 0 {name=DAC_LAW only_toplevel=false value=".param dac_ratio=1.1204 dac_zero=20"}
T {dac_ratio is r, 5.5^(1/15), so that code 15 is 5.5 times code 0} 1680 1420 0 0 0.2 0.2 {}
T {dac_zero is MDB's width in um and sets code 0, 1.25 mA in Q1 at tt} 1680 1450 0 0 0.2 0.2 {}
T {Trim level shifters: trimk at vdd_ctrl levels to trimk_vdd on vdd} -20 1380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1540 0 0 {name=MLS0N w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1510 0 1 {name=l301 lab=trim0_bar}
C {lab_pin.sym} -20 1540 0 0 {name=l302 lab=trim0}
C {lab_pin.sym} 20 1570 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 20 1540 0 1 {name=l304 lab=vss}
T {pulls trim0_bar down past MLS0P at 1.08 V} -20 1465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1540 0 0 {name=MLS0P w=0.5u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1510 0 1 {name=l305 lab=vdd}
C {lab_pin.sym} 400 1540 0 0 {name=l306 lab=vss}
C {lab_pin.sym} 440 1570 0 1 {name=l307 lab=trim0_bar}
C {lab_pin.sym} 440 1540 0 1 {name=l308 lab=vdd}
T {load, 5 uA while the bit is 1, so a bit turns off in 1 ns} 400 1465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1540 0 0 {name=MTI0P w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1510 0 1 {name=l309 lab=vdd}
C {lab_pin.sym} 820 1540 0 0 {name=l310 lab=trim0_bar}
C {lab_pin.sym} 860 1570 0 1 {name=l311 lab=trim0_vdd}
C {lab_pin.sym} 860 1540 0 1 {name=l312 lab=vdd}
T {weak side of a low-threshold inverter on vdd} 820 1465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1540 0 0 {name=MTI0N w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1510 0 1 {name=l313 lab=trim0_vdd}
C {lab_pin.sym} 1240 1540 0 0 {name=l314 lab=trim0_bar}
C {lab_pin.sym} 1280 1570 0 1 {name=l315 lab=vss}
C {lab_pin.sym} 1280 1540 0 1 {name=l316 lab=vss}
T {turns the bit off early on a rising trim bar} 1240 1465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1760 0 0 {name=MLS1N w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l317 lab=trim1_bar}
C {lab_pin.sym} -20 1760 0 0 {name=l318 lab=trim1}
C {lab_pin.sym} 20 1790 0 1 {name=l319 lab=vss}
C {lab_pin.sym} 20 1760 0 1 {name=l320 lab=vss}
T {pulls trim1_bar down past MLS1P at 1.08 V} -20 1685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1760 0 0 {name=MLS1P w=0.5u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1730 0 1 {name=l321 lab=vdd}
C {lab_pin.sym} 400 1760 0 0 {name=l322 lab=vss}
C {lab_pin.sym} 440 1790 0 1 {name=l323 lab=trim1_bar}
C {lab_pin.sym} 440 1760 0 1 {name=l324 lab=vdd}
T {load, 5 uA while the bit is 1, so a bit turns off in 1 ns} 400 1685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1760 0 0 {name=MTI1P w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1730 0 1 {name=l325 lab=vdd}
C {lab_pin.sym} 820 1760 0 0 {name=l326 lab=trim1_bar}
C {lab_pin.sym} 860 1790 0 1 {name=l327 lab=trim1_vdd}
C {lab_pin.sym} 860 1760 0 1 {name=l328 lab=vdd}
T {weak side of a low-threshold inverter on vdd} 820 1685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1760 0 0 {name=MTI1N w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1730 0 1 {name=l329 lab=trim1_vdd}
C {lab_pin.sym} 1240 1760 0 0 {name=l330 lab=trim1_bar}
C {lab_pin.sym} 1280 1790 0 1 {name=l331 lab=vss}
C {lab_pin.sym} 1280 1760 0 1 {name=l332 lab=vss}
T {turns the bit off early on a rising trim bar} 1240 1685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1980 0 0 {name=MLS2N w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1950 0 1 {name=l333 lab=trim2_bar}
C {lab_pin.sym} -20 1980 0 0 {name=l334 lab=trim2}
C {lab_pin.sym} 20 2010 0 1 {name=l335 lab=vss}
C {lab_pin.sym} 20 1980 0 1 {name=l336 lab=vss}
T {pulls trim2_bar down past MLS2P at 1.08 V} -20 1905 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1980 0 0 {name=MLS2P w=0.5u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1950 0 1 {name=l337 lab=vdd}
C {lab_pin.sym} 400 1980 0 0 {name=l338 lab=vss}
C {lab_pin.sym} 440 2010 0 1 {name=l339 lab=trim2_bar}
C {lab_pin.sym} 440 1980 0 1 {name=l340 lab=vdd}
T {load, 5 uA while the bit is 1, so a bit turns off in 1 ns} 400 1905 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1980 0 0 {name=MTI2P w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1950 0 1 {name=l341 lab=vdd}
C {lab_pin.sym} 820 1980 0 0 {name=l342 lab=trim2_bar}
C {lab_pin.sym} 860 2010 0 1 {name=l343 lab=trim2_vdd}
C {lab_pin.sym} 860 1980 0 1 {name=l344 lab=vdd}
T {weak side of a low-threshold inverter on vdd} 820 1905 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1980 0 0 {name=MTI2N w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1950 0 1 {name=l345 lab=trim2_vdd}
C {lab_pin.sym} 1240 1980 0 0 {name=l346 lab=trim2_bar}
C {lab_pin.sym} 1280 2010 0 1 {name=l347 lab=vss}
C {lab_pin.sym} 1280 1980 0 1 {name=l348 lab=vss}
T {turns the bit off early on a rising trim bar} 1240 1905 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2200 0 0 {name=MLS3N w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l349 lab=trim3_bar}
C {lab_pin.sym} -20 2200 0 0 {name=l350 lab=trim3}
C {lab_pin.sym} 20 2230 0 1 {name=l351 lab=vss}
C {lab_pin.sym} 20 2200 0 1 {name=l352 lab=vss}
T {pulls trim3_bar down past MLS3P at 1.08 V} -20 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 2200 0 0 {name=MLS3P w=0.5u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2170 0 1 {name=l353 lab=vdd}
C {lab_pin.sym} 400 2200 0 0 {name=l354 lab=vss}
C {lab_pin.sym} 440 2230 0 1 {name=l355 lab=trim3_bar}
C {lab_pin.sym} 440 2200 0 1 {name=l356 lab=vdd}
T {load, 5 uA while the bit is 1, so a bit turns off in 1 ns} 400 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2200 0 0 {name=MTI3P w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2170 0 1 {name=l357 lab=vdd}
C {lab_pin.sym} 820 2200 0 0 {name=l358 lab=trim3_bar}
C {lab_pin.sym} 860 2230 0 1 {name=l359 lab=trim3_vdd}
C {lab_pin.sym} 860 2200 0 1 {name=l360 lab=vdd}
T {weak side of a low-threshold inverter on vdd} 820 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2200 0 0 {name=MTI3N w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2170 0 1 {name=l361 lab=trim3_vdd}
C {lab_pin.sym} 1240 2200 0 0 {name=l362 lab=trim3_bar}
C {lab_pin.sym} 1280 2230 0 1 {name=l363 lab=vss}
C {lab_pin.sym} 1280 2200 0 1 {name=l364 lab=vss}
T {turns the bit off early on a rising trim bar} 1240 2125 0 0 0.2 0.2 {}
T {Stage A: trim0 and trim1 on a DAC line of its own at 1 uA per um, L = 3 um throughout} -20 2420 0 0 0.3 0.3 {}
T {Drain switches see vdd on their gates and stay in triode, each sized to its device's current, so every device keeps one Vds} -20 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2580 0 0 {name=MPDL w=40u l=1.0u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2550 0 1 {name=l365 lab=vdd}
C {lab_pin.sym} -20 2580 0 0 {name=l366 lab=pmos_gate}
C {lab_pin.sym} 20 2610 0 1 {name=l367 lab=dac_line}
C {lab_pin.sym} 20 2580 0 1 {name=l368 lab=vdd}
T {core current copy, 20 uA} -20 2505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2580 0 0 {name=MNDL w=20u l=3u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2550 0 1 {name=l369 lab=dac_line}
C {lab_pin.sym} 400 2580 0 0 {name=l370 lab=dac_line}
C {lab_pin.sym} 440 2610 0 1 {name=l371 lab=vss}
C {lab_pin.sym} 440 2580 0 1 {name=l372 lab=vss}
T {DAC line diode, keeps the switching off the NMOS line} 400 2505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2580 0 0 {name=MDA w=20u l=3u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2550 0 1 {name=l373 lab=dac_a_main}
C {lab_pin.sym} 820 2580 0 0 {name=l374 lab=dac_line}
C {lab_pin.sym} 860 2610 0 1 {name=l375 lab=vss}
C {lab_pin.sym} 860 2580 0 1 {name=l376 lab=vss}
T {stage A main, 20 uA} 820 2505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2580 0 0 {name=MSA w=10u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2550 0 1 {name=l377 lab=dac_a}
C {lab_pin.sym} 1240 2580 0 0 {name=l378 lab=vdd}
C {lab_pin.sym} 1280 2610 0 1 {name=l379 lab=dac_a_main}
C {lab_pin.sym} 1280 2580 0 1 {name=l380 lab=vss}
T {always on, gives MDA the drop of the bit switches} 1240 2505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2800 0 0 {name=MDA0 w='20u*(dac_ratio-1)' l=3u ng='max(1,floor(20*(dac_ratio-1)+0.5))' m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 1 {name=l381 lab=dac_a_bit0}
C {lab_pin.sym} -20 2800 0 0 {name=l382 lab=dac_line}
C {lab_pin.sym} 20 2830 0 1 {name=l383 lab=vss}
C {lab_pin.sym} 20 2800 0 1 {name=l384 lab=vss}
T {r - 1 of MDA for trim0, 2.41 um} -20 2725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2800 0 0 {name=MSA0 w='max(1u,10u*(dac_ratio-1))' l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2770 0 1 {name=l385 lab=dac_a}
C {lab_pin.sym} 400 2800 0 0 {name=l386 lab=trim0_vdd}
C {lab_pin.sym} 440 2830 0 1 {name=l387 lab=dac_a_bit0}
C {lab_pin.sym} 440 2800 0 1 {name=l388 lab=vss}
T {trim0 switch at MDA0's current density} 400 2725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2800 0 0 {name=MDA1 w='20u*(pow(dac_ratio,2)-1)' l=3u ng='max(1,floor(20*(pow(dac_ratio,2)-1)+0.5))' m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2770 0 1 {name=l389 lab=dac_a_bit1}
C {lab_pin.sym} 820 2800 0 0 {name=l390 lab=dac_line}
C {lab_pin.sym} 860 2830 0 1 {name=l391 lab=vss}
C {lab_pin.sym} 860 2800 0 1 {name=l392 lab=vss}
T {r^2 - 1 of MDA for trim1, 5.10 um} 820 2725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2800 0 0 {name=MSA1 w='max(1u,10u*(pow(dac_ratio,2)-1))' l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2770 0 1 {name=l393 lab=dac_a}
C {lab_pin.sym} 1240 2800 0 0 {name=l394 lab=trim1_vdd}
C {lab_pin.sym} 1280 2830 0 1 {name=l395 lab=dac_a_bit1}
C {lab_pin.sym} 1280 2800 0 1 {name=l396 lab=vss}
T {trim1 switch at MDA1's current density} 1240 2725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3020 0 0 {name=MDA01 w='20u*(dac_ratio-1)*(pow(dac_ratio,2)-1)' l=3u ng='max(1,floor(20*(dac_ratio-1)*(pow(dac_ratio,2)-1)+0.5))' m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2990 0 1 {name=l397 lab=dac_a_bit01}
C {lab_pin.sym} -20 3020 0 0 {name=l398 lab=dac_line}
C {lab_pin.sym} 20 3050 0 1 {name=l399 lab=vss}
C {lab_pin.sym} 20 3020 0 1 {name=l400 lab=vss}
T {(r - 1)(r^2 - 1) of MDA with both bits, 0.61 um} -20 2945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 3020 0 0 {name=MSA01A w='max(1u,2*10u*(dac_ratio-1)*(pow(dac_ratio,2)-1))' l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2990 0 1 {name=l401 lab=dac_a_bit01_mid}
C {lab_pin.sym} 400 3020 0 0 {name=l402 lab=trim0_vdd}
C {lab_pin.sym} 440 3050 0 1 {name=l403 lab=dac_a_bit01}
C {lab_pin.sym} 440 3020 0 1 {name=l404 lab=vss}
T {two switches in series make the AND, each twice as wide} 400 2945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 3020 0 0 {name=MSA01B w='max(1u,2*10u*(dac_ratio-1)*(pow(dac_ratio,2)-1))' l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2990 0 1 {name=l405 lab=dac_a}
C {lab_pin.sym} 820 3020 0 0 {name=l406 lab=trim1_vdd}
C {lab_pin.sym} 860 3050 0 1 {name=l407 lab=dac_a_bit01_mid}
C {lab_pin.sym} 860 3020 0 1 {name=l408 lab=vss}
T {two switches in series make the AND, each twice as wide} 820 2945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 3020 0 0 {name=MPTA w=20u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2990 0 1 {name=l409 lab=vdd}
C {lab_pin.sym} 1240 3020 0 0 {name=l410 lab=dac_a}
C {lab_pin.sym} 1280 3050 0 1 {name=l411 lab=dac_a}
C {lab_pin.sym} 1280 3020 0 1 {name=l412 lab=vdd}
T {stage A diode, 20 to 28 uA} 1240 2945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3240 0 0 {name=MPTB w=40u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3210 0 1 {name=l413 lab=vdd}
C {lab_pin.sym} -20 3240 0 0 {name=l414 lab=dac_a}
C {lab_pin.sym} 20 3270 0 1 {name=l415 lab=dac_b}
C {lab_pin.sym} 20 3240 0 1 {name=l416 lab=vdd}
T {twice stage A into stage B, for speed} -20 3165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 3240 0 0 {name=MNB w=40u l=3u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 3210 0 1 {name=l417 lab=dac_b}
C {lab_pin.sym} 400 3240 0 0 {name=l418 lab=dac_b}
C {lab_pin.sym} 440 3270 0 1 {name=l419 lab=vss}
C {lab_pin.sym} 440 3240 0 1 {name=l420 lab=vss}
T {stage B diode, 40 to 56 uA at 1 uA per um, settles in 4 ns} 400 3165 0 0 0.2 0.2 {}
T {Stage B: trim2 and trim3 on MNB's line, into the DAC mirror} -20 3460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3620 0 0 {name=MDB w='dac_zero*1u' l=3u ng='max(1,floor(dac_zero+0.5))' m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3590 0 1 {name=l421 lab=dac_b_main}
C {lab_pin.sym} -20 3620 0 0 {name=l422 lab=dac_b}
C {lab_pin.sym} 20 3650 0 1 {name=l423 lab=vss}
C {lab_pin.sym} 20 3620 0 1 {name=l424 lab=vss}
T {stage B main at half MNB's current, sets code 0, 20 uA into MPDAC} -20 3545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 3620 0 0 {name=MSB w='dac_zero*0.5u' l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 3590 0 1 {name=l425 lab=dac_sum}
C {lab_pin.sym} 400 3620 0 0 {name=l426 lab=vdd}
C {lab_pin.sym} 440 3650 0 1 {name=l427 lab=dac_b_main}
C {lab_pin.sym} 440 3620 0 1 {name=l428 lab=vss}
T {always on, gives MDB the drop of the bit switches} 400 3545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 3620 0 0 {name=MDB2 w='dac_zero*1u*(pow(dac_ratio,4)-1)' l=3u ng='max(1,floor(dac_zero*(pow(dac_ratio,4)-1)+0.5))' m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 3590 0 1 {name=l429 lab=dac_b_bit2}
C {lab_pin.sym} 820 3620 0 0 {name=l430 lab=dac_b}
C {lab_pin.sym} 860 3650 0 1 {name=l431 lab=vss}
C {lab_pin.sym} 860 3620 0 1 {name=l432 lab=vss}
T {r^4 - 1 of MDB for trim2, 11.5 um} 820 3545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 3620 0 0 {name=MSB2 w='max(1u,dac_zero*0.5u*(pow(dac_ratio,4)-1))' l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 3590 0 1 {name=l433 lab=dac_sum}
C {lab_pin.sym} 1240 3620 0 0 {name=l434 lab=trim2_vdd}
C {lab_pin.sym} 1280 3650 0 1 {name=l435 lab=dac_b_bit2}
C {lab_pin.sym} 1280 3620 0 1 {name=l436 lab=vss}
T {trim2 switch at MDB2's current density} 1240 3545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3840 0 0 {name=MDB3 w='dac_zero*1u*(pow(dac_ratio,8)-1)' l=3u ng='max(1,floor(dac_zero*(pow(dac_ratio,8)-1)+0.5))' m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3810 0 1 {name=l437 lab=dac_b_bit3}
C {lab_pin.sym} -20 3840 0 0 {name=l438 lab=dac_b}
C {lab_pin.sym} 20 3870 0 1 {name=l439 lab=vss}
C {lab_pin.sym} 20 3840 0 1 {name=l440 lab=vss}
T {r^8 - 1 of MDB for trim3, 29.6 um} -20 3765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 3840 0 0 {name=MSB3 w='max(1u,dac_zero*0.5u*(pow(dac_ratio,8)-1))' l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 3810 0 1 {name=l441 lab=dac_sum}
C {lab_pin.sym} 400 3840 0 0 {name=l442 lab=trim3_vdd}
C {lab_pin.sym} 440 3870 0 1 {name=l443 lab=dac_b_bit3}
C {lab_pin.sym} 440 3840 0 1 {name=l444 lab=vss}
T {trim3 switch at MDB3's current density} 400 3765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 3840 0 0 {name=MDB23 w='dac_zero*1u*(pow(dac_ratio,4)-1)*(pow(dac_ratio,8)-1)' l=3u ng='max(1,floor(dac_zero*(pow(dac_ratio,4)-1)*(pow(dac_ratio,8)-1)+0.5))' m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 3810 0 1 {name=l445 lab=dac_b_bit23}
C {lab_pin.sym} 820 3840 0 0 {name=l446 lab=dac_b}
C {lab_pin.sym} 860 3870 0 1 {name=l447 lab=vss}
C {lab_pin.sym} 860 3840 0 1 {name=l448 lab=vss}
T {(r^4 - 1)(r^8 - 1) of MDB with both bits, 17.1 um} 820 3765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 3840 0 0 {name=MSB23A w='max(1u,2*dac_zero*0.5u*(pow(dac_ratio,4)-1)*(pow(dac_ratio,8)-1))' l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 3810 0 1 {name=l449 lab=dac_b_bit23_mid}
C {lab_pin.sym} 1240 3840 0 0 {name=l450 lab=trim2_vdd}
C {lab_pin.sym} 1280 3870 0 1 {name=l451 lab=dac_b_bit23}
C {lab_pin.sym} 1280 3840 0 1 {name=l452 lab=vss}
T {two switches in series make the AND, each twice as wide} 1240 3765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4060 0 0 {name=MSB23B w='max(1u,2*dac_zero*0.5u*(pow(dac_ratio,4)-1)*(pow(dac_ratio,8)-1))' l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4030 0 1 {name=l453 lab=dac_sum}
C {lab_pin.sym} -20 4060 0 0 {name=l454 lab=trim3_vdd}
C {lab_pin.sym} 20 4090 0 1 {name=l455 lab=dac_b_bit23_mid}
C {lab_pin.sym} 20 4060 0 1 {name=l456 lab=vss}
T {two switches in series make the AND, each twice as wide} -20 3985 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 4060 0 0 {name=MPDAC w=40u l=0.5u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 4030 0 1 {name=l457 lab=vdd}
C {lab_pin.sym} 400 4060 0 0 {name=l458 lab=dac_sum}
C {lab_pin.sym} 440 4090 0 1 {name=l459 lab=dac_sum}
C {lab_pin.sym} 440 4060 0 1 {name=l460 lab=vdd}
T {DAC mirror diode, 20 to 110 uA} 400 3985 0 0 0.2 0.2 {}
T {vb_q1: diode-connected Q1 replica at Q1's current density} -20 4320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4440 0 0 {name=MPQ1 w=654u l=0.5u ng=65 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4410 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} -20 4440 0 0 {name=l108 lab=dac_sum}
C {lab_pin.sym} 20 4470 0 1 {name=l109 lab=vb_q1}
C {lab_pin.sym} 20 4440 0 1 {name=l110 lab=vdd}
T {16.35 times MPDAC, one of Q1's four units plus the base currents} -20 4365 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 4440 0 0 {name=QR1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 440 4410 0 1 {name=l111 lab=rep1_collector}
C {lab_pin.sym} 400 4440 0 0 {name=l112 lab=rep1_base}
C {lab_pin.sym} 440 4470 0 1 {name=l113 lab=rep1_emitter}
C {lab_pin.sym} 440 4440 0 1 {name=l114 lab=vss}
T {Q1 replica at Q1's current density} 400 4365 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 4440 0 0 {name=RCB1 w=1u l=15.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 4410 0 0 {name=l115 lab=vb_q1}
C {lab_pin.sym} 840 4470 0 0 {name=l116 lab=rep1_base}
T {4x the LNA feed, same drop as Q1's} 820 4365 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 4440 0 0 {name=RC1 w=2.0u l=0.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 4410 0 0 {name=l117 lab=vb_q1}
C {lab_pin.sym} 1260 4470 0 0 {name=l118 lab=rep1_collector}
T {drops the replica Vce towards Q1's} 1240 4365 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 4660 0 0 {name=RE1 w=10u l=3u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 4630 0 0 {name=l119 lab=rep1_emitter}
C {lab_pin.sym} 0 4690 0 0 {name=l120 lab=vss}
T {3 ohm, 4x the 0.75 ohm DC resistance of the 20 pH emitter coil} -20 4585 0 0 0.2 0.2 {}
T {vb_q3: diode-connected Q3 replica, half density, Vt ln2 added in RCB3} -20 4760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4880 0 0 {name=MPQ3 w=500u l=1.0u ng=50 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4850 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} -20 4880 0 0 {name=l122 lab=pmos_gate}
C {lab_pin.sym} 20 4910 0 1 {name=l123 lab=vb_q3}
C {lab_pin.sym} 20 4880 0 1 {name=l124 lab=vdd}
T {250 uA from the PTAT line, about Q3/16; the trim does not move stage 2} -20 4805 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 420 4880 0 0 {name=QR3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 440 4850 0 1 {name=l125 lab=vb_q3}
C {lab_pin.sym} 400 4880 0 0 {name=l126 lab=rep3_base}
C {lab_pin.sym} 440 4910 0 1 {name=l127 lab=rep3_emitter}
C {lab_pin.sym} 440 4880 0 1 {name=l128 lab=vss}
T {Q3 replica at half Q3's density} 400 4805 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 4880 0 0 {name=RCB3 w=1u l=62.0u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 4850 0 0 {name=l129 lab=vb_q3}
C {lab_pin.sym} 840 4910 0 0 {name=l130 lab=rep3_base}
T {16x the LNA feed} 820 4805 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 4880 0 0 {name=RE3 w=1.0u l=1.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 4850 0 0 {name=l131 lab=rep3_emitter}
C {lab_pin.sym} 1260 4910 0 0 {name=l132 lab=vss}
T {16x the 30 ohm degeneration} 1240 4805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 5100 0 0 {name=MNOFF w=2.74u l=3.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5070 0 1 {name=l133 lab=rep3_base}
C {lab_pin.sym} -20 5100 0 0 {name=l134 lab=nmos_gate}
C {lab_pin.sym} 20 5130 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 20 5100 0 1 {name=l136 lab=vss}
T {PTAT drop in RCB3 makes up the replica's lower density and re} -20 5025 0 0 0.2 0.2 {}
T {PTAT outputs} -20 5200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 5320 0 0 {name=MPRF w=400u l=1.0u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5290 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} -20 5320 0 0 {name=l138 lab=pmos_gate}
C {lab_pin.sym} 20 5350 0 1 {name=l139 lab=i_rf}
C {lab_pin.sym} 20 5320 0 1 {name=l140 lab=vdd}
T {10x core, 200 uA} -20 5245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 5320 0 0 {name=MPLO w=800u l=1.0u ng=80 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 5290 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 400 5320 0 0 {name=l142 lab=pmos_gate}
C {lab_pin.sym} 440 5350 0 1 {name=l143 lab=i_lo}
C {lab_pin.sym} 440 5320 0 1 {name=l144 lab=vdd}
T {20x core, 400 uA} 400 5245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 5320 0 0 {name=MPIF w=600u l=1.0u ng=60 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 5290 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 820 5320 0 0 {name=l146 lab=pmos_gate}
C {lab_pin.sym} 860 5350 0 1 {name=l147 lab=i_if}
C {lab_pin.sym} 860 5320 0 1 {name=l148 lab=vdd}
T {15x core, 300 uA} 820 5245 0 0 0.2 0.2 {}
T {vb_lo: a Vbe share plus a PTAT drop below vdd, flipped follower} -20 5420 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 5540 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 5510 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} -20 5540 0 0 {name=l150 lab=vdd}
C {lab_pin.sym} 20 5570 0 1 {name=l151 lab=lo_diode}
C {lab_pin.sym} 20 5540 0 1 {name=l152 lab=vss}
T {Vbe for the CTAT share of the vb_lo drop} -20 5465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 5540 0 0 {name=MNLD w=25.0u l=3.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 5510 0 1 {name=l153 lab=lo_diode}
C {lab_pin.sym} 400 5540 0 0 {name=l154 lab=nmos_gate}
C {lab_pin.sym} 440 5570 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 440 5540 0 1 {name=l156 lab=vss}
T {bias of QD and the divider} 400 5465 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 5540 0 0 {name=RLO1 w=1u l=40.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 5510 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 840 5570 0 0 {name=l158 lab=lo_ref}
T {upper divider leg} 820 5465 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 5540 0 0 {name=RLO2 w=1u l=128.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 5510 0 0 {name=l159 lab=lo_ref}
C {lab_pin.sym} 1260 5570 0 0 {name=l160 lab=lo_diode}
T {lower divider leg, sets the Vbe share} 1240 5465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 5760 0 0 {name=MLOREF w=40u l=1.0u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5730 0 1 {name=l161 lab=lo_ref}
C {lab_pin.sym} -20 5760 0 0 {name=l162 lab=lo_gate}
C {lab_pin.sym} 20 5790 0 1 {name=l163 lab=lo_gate}
C {lab_pin.sym} 20 5760 0 1 {name=l164 lab=lo_ref}
T {matches MLOF, so vb_lo sits at lo_ref} -20 5685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 5760 0 0 {name=MNLOREF w=10.0u l=3.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 5730 0 1 {name=l165 lab=lo_gate}
C {lab_pin.sym} 400 5760 0 0 {name=l166 lab=nmos_gate}
C {lab_pin.sym} 440 5790 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 440 5760 0 1 {name=l168 lab=vss}
T {PTAT sink, its drop in RLO1 || RLO2 is the PTAT share} 400 5685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 5760 0 0 {name=MLOF w=40u l=1.0u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 5730 0 1 {name=l169 lab=vb_lo}
C {lab_pin.sym} 820 5760 0 0 {name=l170 lab=lo_gate}
C {lab_pin.sym} 860 5790 0 1 {name=l171 lab=lo_fold}
C {lab_pin.sym} 860 5760 0 1 {name=l172 lab=vb_lo}
T {flipped follower, low output impedance} 820 5685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 5760 0 0 {name=MNLOF w=10.0u l=3.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 5730 0 1 {name=l173 lab=lo_fold}
C {lab_pin.sym} 1240 5760 0 0 {name=l174 lab=nmos_gate}
C {lab_pin.sym} 1280 5790 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 1280 5760 0 1 {name=l176 lab=vss}
T {follower bias, equal to MNLOREF} 1240 5685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 5980 0 0 {name=MLOOUT w=40u l=0.5u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5950 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} -20 5980 0 0 {name=l178 lab=lo_fold}
C {lab_pin.sym} 20 6010 0 1 {name=l179 lab=vb_lo}
C {lab_pin.sym} 20 5980 0 1 {name=l180 lab=vdd}
T {sources the LO base current, up to 30 uA} -20 5905 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 5980 0 0 {name=CLO model=cap_cmim w=58.0u l=58.0u m=1 spiceprefix=X}
C {lab_pin.sym} 420 5950 0 0 {name=l181 lab=lo_zero}
C {lab_pin.sym} 420 6010 0 0 {name=l182 lab=vss}
T {vb_lo bypass for the LO pair} 400 5905 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 5980 0 0 {name=RZ w=1u l=14.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 5950 0 0 {name=l183 lab=vb_lo}
C {lab_pin.sym} 840 6010 0 0 {name=l184 lab=lo_zero}
T {3.8 kohm: zero with CLO at 8 MHz, under the loop crossover} 820 5905 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 5980 0 0 {name=CF model=cap_cmim w=26.0u l=26.0u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 5950 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 1260 6010 0 0 {name=l186 lab=lo_fold}
T {dominant pole of the follower loop} 1240 5905 0 0 0.2 0.2 {}
T {Gain-range switch} -20 6300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 6420 0 0 {name=MLSN w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 6390 0 1 {name=l187 lab=gain_bar}
C {lab_pin.sym} -20 6420 0 0 {name=l188 lab=gain_hi}
C {lab_pin.sym} 20 6450 0 1 {name=l189 lab=vss}
C {lab_pin.sym} 20 6420 0 1 {name=l190 lab=vss}
T {level shift from vdd_ctrl levels} -20 6345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 6420 0 0 {name=MLSP w=0.5u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 6390 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 400 6420 0 0 {name=l192 lab=vss}
C {lab_pin.sym} 440 6450 0 1 {name=l193 lab=gain_bar}
C {lab_pin.sym} 440 6420 0 1 {name=l194 lab=vdd}
T {weak load, 0.5 uA when gain_hi = 1} 400 6345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 6420 0 0 {name=MINP w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 6390 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 820 6420 0 0 {name=l196 lab=gain_bar}
C {lab_pin.sym} 860 6450 0 1 {name=l197 lab=gain_vdd}
C {lab_pin.sym} 860 6420 0 1 {name=l198 lab=vdd}
T {inverter on vdd} 820 6345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 6420 0 0 {name=MINN w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 6390 0 1 {name=l199 lab=gain_vdd}
C {lab_pin.sym} 1240 6420 0 0 {name=l200 lab=gain_bar}
C {lab_pin.sym} 1280 6450 0 1 {name=l201 lab=vss}
C {lab_pin.sym} 1280 6420 0 1 {name=l202 lab=vss}
T {inverter on vdd} 1240 6345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 6640 0 0 {name=MTP w=100u l=0.45u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 6610 0 1 {name=l203 lab=vcas}
C {lab_pin.sym} -20 6640 0 0 {name=l204 lab=gain_vdd}
C {lab_pin.sym} 20 6670 0 1 {name=l205 lab=twin}
C {lab_pin.sym} 20 6640 0 1 {name=l206 lab=vcas}
T {ties twin to vcas, about 1 mV at 12 uA} -20 6565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 6640 0 0 {name=MTN w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 6610 0 1 {name=l207 lab=twin}
C {lab_pin.sym} 400 6640 0 0 {name=l208 lab=gain_vdd}
C {lab_pin.sym} 440 6670 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 440 6640 0 1 {name=l210 lab=vss}
T {holds twin at vss in the high range} 400 6565 0 0 0.2 0.2 {}
T {Trim target: a copy of the DAC current in a kit-resistor string, read by the trim comparator} -20 4900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 5000 0 0 {name=MPTGT w=40u l=0.5u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4970 0 1 {name=l501 lab=vdd}
C {lab_pin.sym} -20 5000 0 0 {name=l502 lab=dac_sum}
C {lab_pin.sym} 20 5030 0 1 {name=l503 lab=target}
C {lab_pin.sym} 20 5000 0 1 {name=l504 lab=vdd}
T {equal to MPDAC, 20 to 110 uA over the codes} -20 5045 0 0 0.2 0.2 {}
T {Each section holds rppd and rsil in the same ratio, so the tap's share stays put over both kinds' corners and heat} -20 5090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 5000 0 0 {name=RTT w=2u l=2.71u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 4970 0 0 {name=l505 lab=target}
C {lab_pin.sym} 420 5030 0 0 {name=l506 lab=target_upper}
T {rppd of the upper section, 0.324 of the string} 380 5045 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 840 5000 0 0 {name=RTTS w=1u l=4.6u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 4970 0 0 {name=l511 lab=target_upper}
C {lab_pin.sym} 840 5030 0 0 {name=l512 lab=target_tap}
T {rsil of the upper section, a tenth of it} 800 5045 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 5000 0 0 {name=RTM w=2u l=5.94u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 4970 0 0 {name=l507 lab=target_tap}
C {lab_pin.sym} 1260 5030 0 0 {name=l508 lab=target_foot}
T {rppd of the lower section, so the tap reads 0.676 of the target} 1220 5045 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1680 5000 0 0 {name=RTS w=1u l=11.1u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 4970 0 0 {name=l509 lab=target_foot}
C {lab_pin.sym} 1680 5030 0 0 {name=l510 lab=vss}
T {rsil of the lower section, a tenth of it; the target follows rsil's corner and heat that much} 1640 5045 0 0 0.2 0.2 {}
