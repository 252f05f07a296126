v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -560 -360 0 0 {name=p1 lab=vdd}
C {iopin.sym} -560 -320 0 0 {name=p2 lab=vss}
C {ipin.sym} -560 -280 0 0 {name=p3 lab=in_p}
C {ipin.sym} -560 -240 0 0 {name=p4 lab=in_n}
C {opin.sym} -560 -200 0 0 {name=p5 lab=out_p}
C {opin.sym} -560 -160 0 0 {name=p6 lab=out_n}
C {ipin.sym} -560 -120 0 0 {name=p7 lab=i_if}
C {sg13g2_pr/cap_cmim.sym} -260 -60 0 0 {name=CCP model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} -260 -90 0 1 {name=l1 sig_type=std_logic lab=in_p}
C {lab_pin.sym} -260 -30 0 1 {name=l2 sig_type=std_logic lab=base_p}
C {sg13g2_pr/cap_cmim.sym} 460 -60 0 0 {name=CCN model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 460 -90 0 1 {name=l3 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 460 -30 0 1 {name=l4 sig_type=std_logic lab=base_n}
T {CCP, CCN 1 pF: 32 ohm at 5 GHz,} -380 -150 0 0 0.2 0.2 {}
T {0.2 dB into the follower} -380 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -100 -220 0 0 {name=RTP w=0.5u l=3.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -250 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 -190 0 1 {name=l6 sig_type=std_logic lab=base_p}
C {sg13g2_pr/rppd.sym} -100 100 0 0 {name=RBP w=0.5u l=46u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 70 0 1 {name=l7 sig_type=std_logic lab=base_p}
C {lab_pin.sym} -100 130 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 620 -220 0 0 {name=RTN w=0.5u l=3.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 -250 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -190 0 1 {name=l10 sig_type=std_logic lab=base_n}
C {sg13g2_pr/rppd.sym} 620 100 0 0 {name=RBN w=0.5u l=46u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 70 0 1 {name=l11 sig_type=std_logic lab=base_n}
C {lab_pin.sym} 620 130 0 1 {name=l12 sig_type=std_logic lab=vss}
T {RT 2.1k over RB 24k: bases at 0.92 vdd from 2 kohm,} -380 180 0 0 0.2 0.2 {}
T {so each sink keeps 0.35 V at 1.43 V and 0 C} -380 200 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 60 -60 0 0 {name=QFP model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 80 -90 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 -60 0 0 {name=l14 sig_type=std_logic lab=base_p}
C {lab_pin.sym} 80 -30 0 1 {name=l15 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 80 -60 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 780 -60 0 0 {name=QFN model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 800 -90 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 -60 0 0 {name=l18 sig_type=std_logic lab=base_n}
C {lab_pin.sym} 800 -30 0 1 {name=l19 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 800 -60 0 1 {name=l20 sig_type=std_logic lab=vss}
T {QFP, QFN Nx=8: re of 3.6 ohm, so the 50 ohm load} 60 -300 0 0 0.2 0.2 {}
T {is over 3x (re + 1/gm) at every corner} 60 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 300 0 0 {name=MSP w=220u l=0.45u ng=22 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 270 0 1 {name=l21 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 40 300 0 0 {name=l22 sig_type=std_logic lab=i_if}
C {lab_pin.sym} 80 330 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 300 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 300 0 0 {name=MSN w=220u l=0.45u ng=22 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 270 0 1 {name=l25 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 760 300 0 0 {name=l26 sig_type=std_logic lab=i_if}
C {lab_pin.sym} 800 330 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 300 0 1 {name=l28 sig_type=std_logic lab=vss}
T {MSP, MSN: 22 fingers against 2 in MREF give 3.0 mA a side} 20 370 0 0 0.2 0.2 {}
T {from 300 uA at the sink's lower Vds} 20 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 460 0 0 {name=MREF w=20u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 430 0 1 {name=l29 sig_type=std_logic lab=i_if}
C {lab_pin.sym} 400 460 0 0 {name=l30 sig_type=std_logic lab=i_if}
C {lab_pin.sym} 440 490 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 460 0 1 {name=l32 sig_type=std_logic lab=vss}
T {MREF: sink diode} 380 530 0 0 0.2 0.2 {}
