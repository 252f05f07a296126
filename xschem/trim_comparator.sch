v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vdd_ctrl}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vss}
C {ipin.sym} -400 120 0 0 {name=p4 lab=sense}
C {ipin.sym} -400 160 0 0 {name=p5 lab=target}
C {ipin.sym} -400 200 0 0 {name=p6 lab=target_tap}
C {ipin.sym} -400 240 0 0 {name=p7 lab=far_top}
C {ipin.sym} -400 280 0 0 {name=p8 lab=auto_zero}
C {opin.sym} -400 320 0 0 {name=p9 lab=higher}
T {Bias: a PMOS diode over RB sets the unit current of every source} -20 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 60 0 0 {name=MPB w=20u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 60 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 20 90 0 1 {name=l3 lab=pbias}
C {lab_pin.sym} 20 60 0 1 {name=l4 lab=vdd}
T {bias diode, the 5 uA unit at tt} -20 -15 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 60 0 0 {name=RB w=0.5u l=250u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 30 0 0 {name=l5 lab=pbias}
C {lab_pin.sym} 420 90 0 0 {name=l6 lab=vss}
T {(vdd - Vsg) / RB, 4.0 to 7.0 uA} 400 -35 0 0 0.2 0.2 {}
T {over the corners} 400 -15 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 60 0 0 {name=MPCM w=20u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 820 60 0 0 {name=l8 lab=pbias}
C {lab_pin.sym} 860 90 0 1 {name=l9 lab=vcm}
C {lab_pin.sym} 860 60 0 1 {name=l10 lab=vdd}
T {5 uA into RCM} 820 -15 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 60 0 0 {name=RCM w=0.5u l=117u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 30 0 0 {name=l11 lab=vcm}
C {lab_pin.sym} 1260 90 0 0 {name=l12 lab=vss}
T {vcm of 0.26 to 0.38 V, the gates'} 1240 -35 0 0 0.2 0.2 {}
T {level while auto_zero = 1} 1240 -15 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 280 0 0 {name=CCM model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 0 250 0 0 {name=l13 lab=vcm}
C {lab_pin.sym} 0 310 0 0 {name=l14 lab=vss}
T {0.5 pF holds vcm while the switches open} -20 205 0 0 0.2 0.2 {}
T {Control inputs at vdd_ctrl levels onto vdd} -20 440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 560 0 0 {name=MNAZ1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l15 lab=az_bar}
C {lab_pin.sym} -20 560 0 0 {name=l16 lab=auto_zero}
C {lab_pin.sym} 20 590 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 20 560 0 1 {name=l18 lab=vss}
T {NMOS wins over MPAZ1 at 1.08 V in} -20 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 560 0 0 {name=MPAZ1 w=0.5u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 530 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 400 560 0 0 {name=l20 lab=auto_zero}
C {lab_pin.sym} 440 590 0 1 {name=l21 lab=az_bar}
C {lab_pin.sym} 440 560 0 1 {name=l22 lab=vdd}
T {weak, nearly off with 0.35 V of Vsg} 400 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 560 0 0 {name=MNAZ2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 530 0 1 {name=l23 lab=az}
C {lab_pin.sym} 820 560 0 0 {name=l24 lab=az_bar}
C {lab_pin.sym} 860 590 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 860 560 0 1 {name=l26 lab=vss}
T {az on vdd drives the reset switches} 820 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 560 0 0 {name=MPAZ2 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 530 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1240 560 0 0 {name=l28 lab=az_bar}
C {lab_pin.sym} 1280 590 0 1 {name=l29 lab=az}
C {lab_pin.sym} 1280 560 0 1 {name=l30 lab=vdd}
T {az on vdd} 1240 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=MNFT1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l31 lab=ft_bar}
C {lab_pin.sym} -20 780 0 0 {name=l32 lab=far_top}
C {lab_pin.sym} 20 810 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 20 780 0 1 {name=l34 lab=vss}
T {NMOS wins over MPFT1 at 1.08 V in} -20 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 780 0 0 {name=MPFT1 w=0.5u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 750 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 400 780 0 0 {name=l36 lab=far_top}
C {lab_pin.sym} 440 810 0 1 {name=l37 lab=ft_bar}
C {lab_pin.sym} 440 780 0 1 {name=l38 lab=vdd}
T {weak, nearly off with 0.35 V of Vsg} 400 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 780 0 0 {name=MNFT2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 750 0 1 {name=l39 lab=ft}
C {lab_pin.sym} 820 780 0 0 {name=l40 lab=ft_bar}
C {lab_pin.sym} 860 810 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 860 780 0 1 {name=l42 lab=vss}
T {ft on vdd} 820 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 780 0 0 {name=MPFT2 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 750 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1240 780 0 0 {name=l44 lab=ft_bar}
C {lab_pin.sym} 1280 810 0 1 {name=l45 lab=ft}
C {lab_pin.sym} 1280 780 0 1 {name=l46 lab=vdd}
T {ft on vdd} 1240 705 0 0 0.2 0.2 {}
T {Target select and input capacitors} -20 940 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1060 0 0 {name=MSELTAP w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l47 lab=target_tap}
C {lab_pin.sym} -20 1060 0 0 {name=l48 lab=ft}
C {lab_pin.sym} 20 1090 0 1 {name=l49 lab=target_sel}
C {lab_pin.sym} 20 1060 0 1 {name=l50 lab=vss}
T {target_tap while far_top = 1;} -20 965 0 0 0.2 0.2 {}
T {the node is under 0.2 V, so vdd on the gate is hard on} -20 985 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1060 0 0 {name=MSELTOP w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1030 0 1 {name=l51 lab=target}
C {lab_pin.sym} 400 1060 0 0 {name=l52 lab=ft_bar}
C {lab_pin.sym} 440 1090 0 1 {name=l53 lab=target_sel}
C {lab_pin.sym} 440 1060 0 1 {name=l54 lab=vss}
T {target while far_top = 0} 400 985 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 1060 0 0 {name=C1A model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 840 1030 0 0 {name=l55 lab=g1a}
C {lab_pin.sym} 840 1090 0 0 {name=l56 lab=sense}
T {1 pF, outer plate on sense: kT/C of} 820 965 0 0 0.2 0.2 {}
T {64 uV rms at 27 C, 91 uV over both inputs} 820 985 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 1060 0 0 {name=C1B model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 1030 0 0 {name=l57 lab=g1b}
C {lab_pin.sym} 1260 1090 0 0 {name=l58 lab=target_sel}
T {1 pF, outer plate on target_sel,} 1240 965 0 0 0.2 0.2 {}
T {bottom plate on the driven side} 1240 985 0 0 0.2 0.2 {}
T {Reset switches: every stage's gates to vcm while auto_zero = 1} -20 1220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1340 0 0 {name=MS1A w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1310 0 1 {name=l59 lab=g1a}
C {lab_pin.sym} -20 1340 0 0 {name=l60 lab=az}
C {lab_pin.sym} 20 1370 0 1 {name=l61 lab=vcm}
C {lab_pin.sym} 20 1340 0 1 {name=l62 lab=vss}
T {0.5 um, so its charge on 1 pF is} -20 1245 0 0 0.2 0.2 {}
T {small and alike on both sides} -20 1265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1340 0 0 {name=MS1B w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1310 0 1 {name=l63 lab=g1b}
C {lab_pin.sym} 400 1340 0 0 {name=l64 lab=az}
C {lab_pin.sym} 440 1370 0 1 {name=l65 lab=vcm}
C {lab_pin.sym} 440 1340 0 1 {name=l66 lab=vss}
T {0.5 um, so its charge on 1 pF is} 400 1245 0 0 0.2 0.2 {}
T {small and alike on both sides} 400 1265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1340 0 0 {name=MS2A w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1310 0 1 {name=l67 lab=g2a}
C {lab_pin.sym} 820 1340 0 0 {name=l68 lab=az}
C {lab_pin.sym} 860 1370 0 1 {name=l69 lab=vcm}
C {lab_pin.sym} 860 1340 0 1 {name=l70 lab=vss}
T {stores stage 1's output offset on C2A} 820 1265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1340 0 0 {name=MS2B w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1310 0 1 {name=l71 lab=g2b}
C {lab_pin.sym} 1240 1340 0 0 {name=l72 lab=az}
C {lab_pin.sym} 1280 1370 0 1 {name=l73 lab=vcm}
C {lab_pin.sym} 1280 1340 0 1 {name=l74 lab=vss}
T {stores stage 1's output offset on C2B} 1240 1265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1560 0 0 {name=MS3A w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l75 lab=g3a}
C {lab_pin.sym} -20 1560 0 0 {name=l76 lab=az}
C {lab_pin.sym} 20 1590 0 1 {name=l77 lab=vcm}
C {lab_pin.sym} 20 1560 0 1 {name=l78 lab=vss}
T {stores stage 2's output offset on C3A} -20 1485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1560 0 0 {name=MS3B w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1530 0 1 {name=l79 lab=g3b}
C {lab_pin.sym} 400 1560 0 0 {name=l80 lab=az}
C {lab_pin.sym} 440 1590 0 1 {name=l81 lab=vcm}
C {lab_pin.sym} 440 1560 0 1 {name=l82 lab=vss}
T {stores stage 2's output offset on C3B} 400 1485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1560 0 0 {name=MS4A w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1530 0 1 {name=l83 lab=g4a}
C {lab_pin.sym} 820 1560 0 0 {name=l84 lab=az}
C {lab_pin.sym} 860 1590 0 1 {name=l85 lab=vcm}
C {lab_pin.sym} 860 1560 0 1 {name=l86 lab=vss}
T {stores stage 3's output offset on C4A} 820 1485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1560 0 0 {name=MS4B w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1530 0 1 {name=l87 lab=g4b}
C {lab_pin.sym} 1240 1560 0 0 {name=l88 lab=az}
C {lab_pin.sym} 1280 1590 0 1 {name=l89 lab=vcm}
C {lab_pin.sym} 1280 1560 0 1 {name=l90 lab=vss}
T {stores stage 3's output offset on C4B} 1240 1485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1780 0 0 {name=MS5A w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1750 0 1 {name=l91 lab=g5a}
C {lab_pin.sym} -20 1780 0 0 {name=l92 lab=az}
C {lab_pin.sym} 20 1810 0 1 {name=l93 lab=vcm}
C {lab_pin.sym} 20 1780 0 1 {name=l94 lab=vss}
T {stores stage 4's output offset on C5A} -20 1705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1780 0 0 {name=MS5B w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1750 0 1 {name=l95 lab=g5b}
C {lab_pin.sym} 400 1780 0 0 {name=l96 lab=az}
C {lab_pin.sym} 440 1810 0 1 {name=l97 lab=vcm}
C {lab_pin.sym} 440 1780 0 1 {name=l98 lab=vss}
T {stores stage 4's output offset on C5B} 400 1705 0 0 0.2 0.2 {}
T {Preamplifier stage 1: PMOS pair on rppd loads, gain of 7 to 9} -20 1940 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2060 0 0 {name=MPT1 w=40u l=2u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2030 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} -20 2060 0 0 {name=l100 lab=pbias}
C {lab_pin.sym} 20 2090 0 1 {name=l101 lab=s1}
C {lab_pin.sym} 20 2060 0 1 {name=l102 lab=vdd}
T {tail, 10 uA} -20 1985 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 2060 0 0 {name=MP1A w=40u l=0.5u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2030 0 1 {name=l103 lab=s1}
C {lab_pin.sym} 400 2060 0 0 {name=l104 lab=g1a}
C {lab_pin.sym} 440 2090 0 1 {name=l105 lab=o1a}
C {lab_pin.sym} 440 2060 0 1 {name=l106 lab=s1}
T {weak inversion; 20 um2 gives 1.4 mV} 400 1945 0 0 0.2 0.2 {}
T {sigma of offset, which C2 stores} 400 1965 0 0 0.2 0.2 {}
T {well on the source for headroom} 400 1985 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2060 0 0 {name=MP1B w=40u l=0.5u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2030 0 1 {name=l107 lab=s1}
C {lab_pin.sym} 820 2060 0 0 {name=l108 lab=g1b}
C {lab_pin.sym} 860 2090 0 1 {name=l109 lab=o1b}
C {lab_pin.sym} 860 2060 0 1 {name=l110 lab=s1}
T {matched half} 820 1985 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 2060 0 0 {name=R1A w=0.5u l=176u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 2030 0 0 {name=l111 lab=o1a}
C {lab_pin.sym} 1260 2090 0 0 {name=l112 lab=vss}
T {90 kohm: 0.39 to 0.57 V of drop} 1240 1985 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2280 0 0 {name=R1B w=0.5u l=176u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2250 0 0 {name=l113 lab=o1b}
C {lab_pin.sym} 0 2310 0 0 {name=l114 lab=vss}
T {90 kohm: 0.39 to 0.57 V of drop} -20 2205 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 2280 0 0 {name=C2A model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 420 2250 0 0 {name=l115 lab=g2a}
C {lab_pin.sym} 420 2310 0 0 {name=l116 lab=o1a}
T {0.2 pF holds stage 1's output offset;} 400 2185 0 0 0.2 0.2 {}
T {its kT/C is 16 uV at the input} 400 2205 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 2280 0 0 {name=C2B model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 840 2250 0 0 {name=l117 lab=g2b}
C {lab_pin.sym} 840 2310 0 0 {name=l118 lab=o1b}
T {0.2 pF, output offset storage} 820 2205 0 0 0.2 0.2 {}
T {Preamplifier stage 2: PMOS pair on rppd loads, gain of 7 to 9} -20 2440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2560 0 0 {name=MPT2 w=40u l=2u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2530 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} -20 2560 0 0 {name=l120 lab=pbias}
C {lab_pin.sym} 20 2590 0 1 {name=l121 lab=s2}
C {lab_pin.sym} 20 2560 0 1 {name=l122 lab=vdd}
T {tail, 10 uA} -20 2485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 2560 0 0 {name=MP2A w=20u l=0.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2530 0 1 {name=l123 lab=s2}
C {lab_pin.sym} 400 2560 0 0 {name=l124 lab=g2a}
C {lab_pin.sym} 440 2590 0 1 {name=l125 lab=o2a}
C {lab_pin.sym} 440 2560 0 1 {name=l126 lab=s2}
T {half stage 1's width, so that C2} 400 2445 0 0 0.2 0.2 {}
T {couples 0.78 of the last output} 400 2465 0 0 0.2 0.2 {}
T {well on the source for headroom} 400 2485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2560 0 0 {name=MP2B w=20u l=0.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2530 0 1 {name=l127 lab=s2}
C {lab_pin.sym} 820 2560 0 0 {name=l128 lab=g2b}
C {lab_pin.sym} 860 2590 0 1 {name=l129 lab=o2b}
C {lab_pin.sym} 860 2560 0 1 {name=l130 lab=s2}
T {matched half} 820 2485 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 2560 0 0 {name=R2A w=0.5u l=176u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 2530 0 0 {name=l131 lab=o2a}
C {lab_pin.sym} 1260 2590 0 0 {name=l132 lab=vss}
T {90 kohm: 0.39 to 0.57 V of drop} 1240 2485 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2780 0 0 {name=R2B w=0.5u l=176u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2750 0 0 {name=l133 lab=o2b}
C {lab_pin.sym} 0 2810 0 0 {name=l134 lab=vss}
T {90 kohm: 0.39 to 0.57 V of drop} -20 2705 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 2780 0 0 {name=C3A model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 420 2750 0 0 {name=l135 lab=g3a}
C {lab_pin.sym} 420 2810 0 0 {name=l136 lab=o2a}
T {0.2 pF, output offset storage} 400 2705 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 2780 0 0 {name=C3B model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 840 2750 0 0 {name=l137 lab=g3b}
C {lab_pin.sym} 840 2810 0 0 {name=l138 lab=o2b}
T {0.2 pF, output offset storage} 820 2705 0 0 0.2 0.2 {}
T {Preamplifier stage 3: PMOS pair on rppd loads, gain of 7 to 9} -20 2940 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3060 0 0 {name=MPT3 w=40u l=2u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3030 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} -20 3060 0 0 {name=l140 lab=pbias}
C {lab_pin.sym} 20 3090 0 1 {name=l141 lab=s3}
C {lab_pin.sym} 20 3060 0 1 {name=l142 lab=vdd}
T {tail, 10 uA} -20 2985 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 3060 0 0 {name=MP3A w=20u l=0.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 3030 0 1 {name=l143 lab=s3}
C {lab_pin.sym} 400 3060 0 0 {name=l144 lab=g3a}
C {lab_pin.sym} 440 3090 0 1 {name=l145 lab=o3a}
C {lab_pin.sym} 440 3060 0 1 {name=l146 lab=s3}
T {half stage 1's width, so that C3} 400 2945 0 0 0.2 0.2 {}
T {couples 0.78 of the last output} 400 2965 0 0 0.2 0.2 {}
T {well on the source for headroom} 400 2985 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 3060 0 0 {name=MP3B w=20u l=0.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 3030 0 1 {name=l147 lab=s3}
C {lab_pin.sym} 820 3060 0 0 {name=l148 lab=g3b}
C {lab_pin.sym} 860 3090 0 1 {name=l149 lab=o3b}
C {lab_pin.sym} 860 3060 0 1 {name=l150 lab=s3}
T {matched half} 820 2985 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 3060 0 0 {name=R3A w=0.5u l=176u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 3030 0 0 {name=l151 lab=o3a}
C {lab_pin.sym} 1260 3090 0 0 {name=l152 lab=vss}
T {90 kohm: 0.39 to 0.57 V of drop} 1240 2985 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3280 0 0 {name=R3B w=0.5u l=176u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3250 0 0 {name=l153 lab=o3b}
C {lab_pin.sym} 0 3310 0 0 {name=l154 lab=vss}
T {90 kohm: 0.39 to 0.57 V of drop} -20 3205 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 3280 0 0 {name=C4A model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 420 3250 0 0 {name=l155 lab=g4a}
C {lab_pin.sym} 420 3310 0 0 {name=l156 lab=o3a}
T {0.2 pF, output offset storage} 400 3205 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 3280 0 0 {name=C4B model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 840 3250 0 0 {name=l157 lab=g4b}
C {lab_pin.sym} 840 3310 0 0 {name=l158 lab=o3b}
T {0.2 pF, output offset storage} 820 3205 0 0 0.2 0.2 {}
T {Preamplifier stage 4: PMOS pair on rppd loads, gain of 7 to 9} -20 3440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3560 0 0 {name=MPT4 w=40u l=2u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3530 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} -20 3560 0 0 {name=l160 lab=pbias}
C {lab_pin.sym} 20 3590 0 1 {name=l161 lab=s4}
C {lab_pin.sym} 20 3560 0 1 {name=l162 lab=vdd}
T {tail, 10 uA} -20 3485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 3560 0 0 {name=MP4A w=20u l=0.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 3530 0 1 {name=l163 lab=s4}
C {lab_pin.sym} 400 3560 0 0 {name=l164 lab=g4a}
C {lab_pin.sym} 440 3590 0 1 {name=l165 lab=o4a}
C {lab_pin.sym} 440 3560 0 1 {name=l166 lab=s4}
T {half stage 1's width, so that C4} 400 3445 0 0 0.2 0.2 {}
T {couples 0.78 of the last output} 400 3465 0 0 0.2 0.2 {}
T {well on the source for headroom} 400 3485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 3560 0 0 {name=MP4B w=20u l=0.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 3530 0 1 {name=l167 lab=s4}
C {lab_pin.sym} 820 3560 0 0 {name=l168 lab=g4b}
C {lab_pin.sym} 860 3590 0 1 {name=l169 lab=o4b}
C {lab_pin.sym} 860 3560 0 1 {name=l170 lab=s4}
T {matched half} 820 3485 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 3560 0 0 {name=R4A w=0.5u l=176u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 3530 0 0 {name=l171 lab=o4a}
C {lab_pin.sym} 1260 3590 0 0 {name=l172 lab=vss}
T {90 kohm: 0.39 to 0.57 V of drop} 1240 3485 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3780 0 0 {name=R4B w=0.5u l=176u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3750 0 0 {name=l173 lab=o4b}
C {lab_pin.sym} 0 3810 0 0 {name=l174 lab=vss}
T {90 kohm: 0.39 to 0.57 V of drop} -20 3705 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 3780 0 0 {name=C5A model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 420 3750 0 0 {name=l175 lab=g5a}
C {lab_pin.sym} 420 3810 0 0 {name=l176 lab=o4b}
T {0.2 pF, output offset storage} 400 3685 0 0 0.2 0.2 {}
T {crossed, so that higher rises with X} 400 3705 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 3780 0 0 {name=C5B model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 840 3750 0 0 {name=l177 lab=g5b}
C {lab_pin.sym} 840 3810 0 0 {name=l178 lab=o4a}
T {0.2 pF, output offset storage} 820 3705 0 0 0.2 0.2 {}
T {Last stage: PMOS pair into an NMOS mirror, then a common-source stage} -20 3940 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4060 0 0 {name=MPT5 w=20u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4030 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} -20 4060 0 0 {name=l180 lab=pbias}
C {lab_pin.sym} 20 4090 0 1 {name=l181 lab=s5}
C {lab_pin.sym} 20 4060 0 1 {name=l182 lab=vdd}
T {tail, 5 uA} -20 3985 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 4060 0 0 {name=MP5A w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 4030 0 1 {name=l183 lab=s5}
C {lab_pin.sym} 400 4060 0 0 {name=l184 lab=g5a}
C {lab_pin.sym} 440 4090 0 1 {name=l185 lab=d5a}
C {lab_pin.sym} 440 4060 0 1 {name=l186 lab=s5}
T {small pair; its offset is divided} 400 3965 0 0 0.2 0.2 {}
T {by the 1300 of gain ahead of it} 400 3985 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 4060 0 0 {name=MP5B w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 4030 0 1 {name=l187 lab=s5}
C {lab_pin.sym} 820 4060 0 0 {name=l188 lab=g5b}
C {lab_pin.sym} 860 4090 0 1 {name=l189 lab=out_last}
C {lab_pin.sym} 860 4060 0 1 {name=l190 lab=s5}
T {small, so its Miller capacitance} 820 3965 0 0 0.2 0.2 {}
T {takes little of C5B's signal} 820 3985 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 4060 0 0 {name=MN5A w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 4030 0 1 {name=l191 lab=d5a}
C {lab_pin.sym} 1240 4060 0 0 {name=l192 lab=d5a}
C {lab_pin.sym} 1280 4090 0 1 {name=l193 lab=vss}
C {lab_pin.sym} 1280 4060 0 1 {name=l194 lab=vss}
T {mirror diode} 1240 3985 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4280 0 0 {name=MN5B w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4250 0 1 {name=l195 lab=out_last}
C {lab_pin.sym} -20 4280 0 0 {name=l196 lab=d5a}
C {lab_pin.sym} 20 4310 0 1 {name=l197 lab=vss}
C {lab_pin.sym} 20 4280 0 1 {name=l198 lab=vss}
T {mirror output, falls as X rises} -20 4205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 4280 0 0 {name=MNCS w=8u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 4250 0 1 {name=l199 lab=cs_out}
C {lab_pin.sym} 400 4280 0 0 {name=l200 lab=out_last}
C {lab_pin.sym} 440 4310 0 1 {name=l201 lab=vss}
C {lab_pin.sym} 440 4280 0 1 {name=l202 lab=vss}
T {twice the mirror, so it trips at} 400 4185 0 0 0.2 0.2 {}
T {the mirror's Vgs against 5 uA} 400 4205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 4280 0 0 {name=MPCS w=20u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 4250 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 820 4280 0 0 {name=l204 lab=pbias}
C {lab_pin.sym} 860 4310 0 1 {name=l205 lab=cs_out}
C {lab_pin.sym} 860 4280 0 1 {name=l206 lab=vdd}
T {load, 5 uA} 820 4205 0 0 0.2 0.2 {}
T {Output: an inverter on vdd, then one on vdd_ctrl} -20 4440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4560 0 0 {name=MN6 w=0.5u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4530 0 1 {name=l207 lab=inv_out}
C {lab_pin.sym} -20 4560 0 0 {name=l208 lab=cs_out}
C {lab_pin.sym} 20 4590 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 20 4560 0 1 {name=l210 lab=vss}
T {long, to limit the crowbar} -20 4465 0 0 0.2 0.2 {}
T {current while auto_zero = 1} -20 4485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 4560 0 0 {name=MP6 w=1u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 4530 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 400 4560 0 0 {name=l212 lab=cs_out}
C {lab_pin.sym} 440 4590 0 1 {name=l213 lab=inv_out}
C {lab_pin.sym} 440 4560 0 1 {name=l214 lab=vdd}
T {inverter on vdd} 400 4485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 4560 0 0 {name=MN7 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 4530 0 1 {name=l215 lab=higher}
C {lab_pin.sym} 820 4560 0 0 {name=l216 lab=inv_out}
C {lab_pin.sym} 860 4590 0 1 {name=l217 lab=vss}
C {lab_pin.sym} 860 4560 0 1 {name=l218 lab=vss}
T {output on vdd_ctrl} 820 4485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 4560 0 0 {name=MP7 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 4530 0 1 {name=l219 lab=vdd_ctrl}
C {lab_pin.sym} 1240 4560 0 0 {name=l220 lab=inv_out}
C {lab_pin.sym} 1280 4590 0 1 {name=l221 lab=higher}
C {lab_pin.sym} 1280 4560 0 1 {name=l222 lab=vdd_ctrl}
T {off with vdd on its gate} 1240 4485 0 0 0.2 0.2 {}
