v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -560 0 0 {name=p1 lab=vdd}
C {iopin.sym} -500 -520 0 0 {name=p2 lab=vss}
C {ipin.sym} -500 -480 0 0 {name=p3 lab=rf_p}
C {ipin.sym} -500 -440 0 0 {name=p4 lab=rf_n}
C {iopin.sym} -500 -400 0 0 {name=p5 lab=e_p}
C {iopin.sym} -500 -360 0 0 {name=p6 lab=e_n}
C {iopin.sym} -500 -320 0 0 {name=p7 lab=vb_rf}
C {ipin.sym} -500 -280 0 0 {name=p8 lab=i_rf}
C {ipin.sym} -500 -240 0 0 {name=p9 lab=lo_p}
C {ipin.sym} -500 -200 0 0 {name=p10 lab=lo_n}
C {iopin.sym} -500 -160 0 0 {name=p11 lab=lob_p}
C {iopin.sym} -500 -120 0 0 {name=p12 lab=lob_n}
C {ipin.sym} -500 -80 0 0 {name=p13 lab=i_lo}
C {opin.sym} -500 -40 0 0 {name=p14 lab=out_p}
C {opin.sym} -500 0 0 0 {name=p15 lab=out_n}
T {No device here connects to vdd} -540 60 0 0 0.2 0.2 {}
T {Switching quad} -80 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -40 -500 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} -20 -530 0 1 {name=l1 sig_type=std_logic lab=out_p}
C {lab_pin.sym} -60 -500 0 0 {name=l2 sig_type=std_logic lab=lob_p}
C {lab_pin.sym} -20 -470 0 1 {name=l3 sig_type=std_logic lab=x_p}
C {lab_pin.sym} -20 -500 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 180 -500 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 200 -530 0 1 {name=l5 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 160 -500 0 0 {name=l6 sig_type=std_logic lab=lob_n}
C {lab_pin.sym} 200 -470 0 1 {name=l7 sig_type=std_logic lab=x_p}
C {lab_pin.sym} 200 -500 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 -500 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 420 -530 0 1 {name=l9 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 380 -500 0 0 {name=l10 sig_type=std_logic lab=lob_p}
C {lab_pin.sym} 420 -470 0 1 {name=l11 sig_type=std_logic lab=x_n}
C {lab_pin.sym} 420 -500 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 620 -500 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 640 -530 0 1 {name=l13 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 600 -500 0 0 {name=l14 sig_type=std_logic lab=lob_n}
C {lab_pin.sym} 640 -470 0 1 {name=l15 sig_type=std_logic lab=x_n}
C {lab_pin.sym} 640 -500 0 1 {name=l16 sig_type=std_logic lab=vss}
T {Nx=2 each: 1 to 2 mA a device near peak fT,} -80 -430 0 0 0.2 0.2 {}
T {and a lower Vbe than Nx=1 leaves the RF pair more of its 0.48 V} -80 -410 0 0 0.2 0.2 {}
T {RF pair} -80 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 60 -250 0 0 {name=QRFP model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 80 -280 0 1 {name=l25 sig_type=std_logic lab=x_p}
C {lab_pin.sym} 40 -250 0 0 {name=l26 sig_type=std_logic lab=rf_p}
C {lab_pin.sym} 80 -220 0 1 {name=l27 sig_type=std_logic lab=e_p}
C {lab_pin.sym} 80 -250 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 500 -250 0 0 {name=QRFN model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 520 -280 0 1 {name=l29 sig_type=std_logic lab=x_n}
C {lab_pin.sym} 480 -250 0 0 {name=l30 sig_type=std_logic lab=rf_n}
C {lab_pin.sym} 520 -220 0 1 {name=l31 sig_type=std_logic lab=e_n}
C {lab_pin.sym} 520 -250 0 1 {name=l32 sig_type=std_logic lab=vss}
T {Nx=4: 2.0 mA a side at 0.5 mA per unit, and re of 7 ohm} -80 -180 0 0 0.2 0.2 {}
T {keeps the external degeneration near 60 ohm} -80 -160 0 0 0.2 0.2 {}
T {RF pair reference} 880 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 920 -250 0 0 {name=QREF model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 940 -280 0 1 {name=l33 sig_type=std_logic lab=i_rf}
C {lab_pin.sym} 900 -250 0 0 {name=l34 sig_type=std_logic lab=i_rf}
C {lab_pin.sym} 940 -220 0 1 {name=l35 sig_type=std_logic lab=e_ref}
C {lab_pin.sym} 940 -250 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 940 -120 0 0 {name=RREF w=2u l=2.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 -150 0 1 {name=l37 sig_type=std_logic lab=e_ref}
C {lab_pin.sym} 940 -90 0 1 {name=l38 sig_type=std_logic lab=vss}
T {RREF 400 ohm: I R = Vt ln(2.5) + the pair's emitter drop,} 880 -50 0 0 0.2 0.2 {}
T {so 200 uA in Nx=1 gives 2.0 mA a side} 880 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 -250 0 0 {name=RSER w=2u l=1.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 -280 0 1 {name=l39 sig_type=std_logic lab=i_rf}
C {lab_pin.sym} 1260 -220 0 1 {name=l40 sig_type=std_logic lab=vb_rf}
T {RSER 220 ohm: keeps the centre tap off the reference,} 1240 -180 0 0 0.2 0.2 {}
T {2 mV of base-current drop} 1240 -160 0 0 0.2 0.2 {}
T {LO buffer} -80 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 60 0 0 0 {name=QLOP model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 80 -30 0 1 {name=l43 sig_type=std_logic lab=lob_p}
C {lab_pin.sym} 40 0 0 0 {name=l44 sig_type=std_logic lab=lo_p}
C {lab_pin.sym} 80 30 0 1 {name=l45 sig_type=std_logic lab=tail}
C {lab_pin.sym} 80 0 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 500 0 0 0 {name=QLON model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 520 -30 0 1 {name=l47 sig_type=std_logic lab=lob_n}
C {lab_pin.sym} 480 0 0 0 {name=l48 sig_type=std_logic lab=lo_n}
C {lab_pin.sym} 520 30 0 1 {name=l49 sig_type=std_logic lab=tail}
C {lab_pin.sym} 520 0 0 1 {name=l50 sig_type=std_logic lab=vss}
T {Nx=4: 8 mA peak a device at 2 mA per unit,} -80 70 0 0 0.2 0.2 {}
T {bases at vdd - 0.25 V through the LO balun} -80 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 200 0 0 {name=MTAIL w=390u l=0.5u ng=39 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 170 0 1 {name=l51 sig_type=std_logic lab=tail}
C {lab_pin.sym} 260 200 0 0 {name=l52 sig_type=std_logic lab=i_lo}
C {lab_pin.sym} 300 230 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 200 0 1 {name=l54 sig_type=std_logic lab=vss}
T {MTAIL: LV NMOS, because the tail has 0.23 V at 1.43 V and 0 C,} 200 270 0 0 0.2 0.2 {}
T {and none of its nodes rises above 0.8 V. 39 fingers of 10 um against 2} 200 290 0 0 0.2 0.2 {}
T {in MREF give 8 mA from 400 uA at the tail's lower Vds} 200 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 200 0 0 {name=MREF w=20u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 170 0 1 {name=l55 sig_type=std_logic lab=i_lo}
C {lab_pin.sym} -60 200 0 0 {name=l56 sig_type=std_logic lab=i_lo}
C {lab_pin.sym} -20 230 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 200 0 1 {name=l58 sig_type=std_logic lab=vss}
T {MREF: LO tail diode, l=0.5u} -160 270 0 0 0.2 0.2 {}
T {for a flat tail above 0.25 V} -160 290 0 0 0.2 0.2 {}
