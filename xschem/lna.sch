v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd_lna}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=rf}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=rf_c}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=b1}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=e1}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=c1}
C {iopin.sym} -400 -320 0 0 {name=p8 lab=out}
C {iopin.sym} -400 -280 0 0 {name=p9 lab=vb_q1}
C {iopin.sym} -400 -240 0 0 {name=p10 lab=vb_q3}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=vcas}
C {iopin.sym} -400 -160 0 0 {name=p12 lab=twin}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cin model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=rf}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=rf_c}
T {216 fF DC block, 12 ohm at 60 GHz, part of the input match} 30 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=Rfeed1 w=0.5e-6 l=1.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l3 sig_type=std_logic lab=vb_q1}
C {lab_pin.sym} 0 230 0 0 {name=l4 sig_type=std_logic lab=b1}
T {1 kohm feed, 20x the input resistance so it costs little noise} 30 180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 800 0 0 {name=Q1a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 770 0 0 {name=lq0c sig_type=std_logic lab=n1}
C {lab_pin.sym} 280 800 0 0 {name=lq0b sig_type=std_logic lab=b1}
C {lab_pin.sym} 320 830 0 0 {name=lq0e sig_type=std_logic lab=e1}
C {lab_pin.sym} 320 800 0 0 {name=lq0s sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 800 0 0 {name=Q1b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 770 0 0 {name=lq1c sig_type=std_logic lab=n1}
C {lab_pin.sym} 580 800 0 0 {name=lq1b sig_type=std_logic lab=b1}
C {lab_pin.sym} 620 830 0 0 {name=lq1e sig_type=std_logic lab=e1}
C {lab_pin.sym} 620 800 0 0 {name=lq1s sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 800 0 0 {name=Q1c model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 770 0 0 {name=lq2c sig_type=std_logic lab=n1}
C {lab_pin.sym} 880 800 0 0 {name=lq2b sig_type=std_logic lab=b1}
C {lab_pin.sym} 920 830 0 0 {name=lq2e sig_type=std_logic lab=e1}
C {lab_pin.sym} 920 800 0 0 {name=lq2s sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 800 0 0 {name=Q1d model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 770 0 0 {name=lq3c sig_type=std_logic lab=n1}
C {lab_pin.sym} 1180 800 0 0 {name=lq3b sig_type=std_logic lab=b1}
C {lab_pin.sym} 1220 830 0 0 {name=lq3e sig_type=std_logic lab=e1}
C {lab_pin.sym} 1220 800 0 0 {name=lq3s sig_type=std_logic lab=vss}
T {Q1: four separate Nx=1 units, 0.76 to 1.1 mA each when trimmed, below peak fT so that gain follows the trim;} 300 720 0 0 0.2 0.2 {}
T {four mismatch draws halve the spread of the series resistance that the trim reads} 300 740 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 -300 0 0 {name=Qmain1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 320 -330 0 0 {name=l11 sig_type=std_logic lab=c1}
C {lab_pin.sym} 280 -300 0 0 {name=l12 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 320 -270 0 0 {name=l13 sig_type=std_logic lab=n1}
C {lab_pin.sym} 320 -300 0 0 {name=l14 sig_type=std_logic lab=vss}
T {main cascode unit, Nx=2 like every twin unit so the split is 1:5 by count} 340 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 500 -300 0 0 {name=Qmain2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 520 -330 0 0 {name=l15 sig_type=std_logic lab=c1}
C {lab_pin.sym} 480 -300 0 0 {name=l16 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 520 -270 0 0 {name=l17 sig_type=std_logic lab=n1}
C {lab_pin.sym} 520 -300 0 0 {name=l18 sig_type=std_logic lab=vss}
T {main cascode unit} 540 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 -300 0 0 {name=Qtwin1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 720 -330 0 0 {name=l19 sig_type=std_logic lab=vdd_lna}
C {lab_pin.sym} 680 -300 0 0 {name=l20 sig_type=std_logic lab=twin}
C {lab_pin.sym} 720 -270 0 0 {name=l21 sig_type=std_logic lab=n1}
C {lab_pin.sym} 720 -300 0 0 {name=l22 sig_type=std_logic lab=vss}
T {twin unit, ten of them for 5:1 in the low range} 740 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 -300 0 0 {name=Qtwin2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 920 -330 0 0 {name=l23 sig_type=std_logic lab=vdd_lna}
C {lab_pin.sym} 880 -300 0 0 {name=l24 sig_type=std_logic lab=twin}
C {lab_pin.sym} 920 -270 0 0 {name=l25 sig_type=std_logic lab=n1}
C {lab_pin.sym} 920 -300 0 0 {name=l26 sig_type=std_logic lab=vss}
T {twin unit, ten of them for 5:1 in the low range} 940 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1100 -300 0 0 {name=Qtwin3 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1120 -330 0 0 {name=l27 sig_type=std_logic lab=vdd_lna}
C {lab_pin.sym} 1080 -300 0 0 {name=l28 sig_type=std_logic lab=twin}
C {lab_pin.sym} 1120 -270 0 0 {name=l29 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1120 -300 0 0 {name=l30 sig_type=std_logic lab=vss}
T {twin unit, ten of them for 5:1 in the low range} 1140 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1300 -300 0 0 {name=Qtwin4 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1320 -330 0 0 {name=l31 sig_type=std_logic lab=vdd_lna}
C {lab_pin.sym} 1280 -300 0 0 {name=l32 sig_type=std_logic lab=twin}
C {lab_pin.sym} 1320 -270 0 0 {name=l33 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1320 -300 0 0 {name=l34 sig_type=std_logic lab=vss}
T {twin unit, ten of them for 5:1 in the low range} 1340 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 -300 0 0 {name=Qtwin5 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1520 -330 0 0 {name=l35 sig_type=std_logic lab=vdd_lna}
C {lab_pin.sym} 1480 -300 0 0 {name=l36 sig_type=std_logic lab=twin}
C {lab_pin.sym} 1520 -270 0 0 {name=l37 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1520 -300 0 0 {name=l38 sig_type=std_logic lab=vss}
T {twin unit, ten of them for 5:1 in the low range} 1540 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1700 -300 0 0 {name=Qtwin6 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1720 -330 0 0 {name=l39 sig_type=std_logic lab=vdd_lna}
C {lab_pin.sym} 1680 -300 0 0 {name=l40 sig_type=std_logic lab=twin}
C {lab_pin.sym} 1720 -270 0 0 {name=l41 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1720 -300 0 0 {name=l42 sig_type=std_logic lab=vss}
T {twin unit, ten of them for 5:1 in the low range} 1740 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1900 -300 0 0 {name=Qtwin7 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1920 -330 0 0 {name=l43 sig_type=std_logic lab=vdd_lna}
C {lab_pin.sym} 1880 -300 0 0 {name=l44 sig_type=std_logic lab=twin}
C {lab_pin.sym} 1920 -270 0 0 {name=l45 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1920 -300 0 0 {name=l46 sig_type=std_logic lab=vss}
T {twin unit, ten of them for 5:1 in the low range} 1940 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 -300 0 0 {name=Qtwin8 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 2120 -330 0 0 {name=l47 sig_type=std_logic lab=vdd_lna}
C {lab_pin.sym} 2080 -300 0 0 {name=l48 sig_type=std_logic lab=twin}
C {lab_pin.sym} 2120 -270 0 0 {name=l49 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2120 -300 0 0 {name=l50 sig_type=std_logic lab=vss}
T {twin unit, ten of them for 5:1 in the low range} 2140 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2300 -300 0 0 {name=Qtwin9 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 2320 -330 0 0 {name=l51 sig_type=std_logic lab=vdd_lna}
C {lab_pin.sym} 2280 -300 0 0 {name=l52 sig_type=std_logic lab=twin}
C {lab_pin.sym} 2320 -270 0 0 {name=l53 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2320 -300 0 0 {name=l54 sig_type=std_logic lab=vss}
T {twin unit, ten of them for 5:1 in the low range} 2340 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2500 -300 0 0 {name=Qtwin10 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 2520 -330 0 0 {name=l55 sig_type=std_logic lab=vdd_lna}
C {lab_pin.sym} 2480 -300 0 0 {name=l56 sig_type=std_logic lab=twin}
C {lab_pin.sym} 2520 -270 0 0 {name=l57 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2520 -300 0 0 {name=l58 sig_type=std_logic lab=vss}
T {twin unit, ten of them for 5:1 in the low range} 2540 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=Ctwin model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l59 sig_type=std_logic lab=twin}
C {lab_pin.sym} 700 30 0 0 {name=l60 sig_type=std_logic lab=vss}
T {0.9 pF bypass, holds the twin bases at AC ground in the low range} 730 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=Ccascode model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l61 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 900 30 0 0 {name=l62 sig_type=std_logic lab=vss}
T {0.9 pF cascode base bypass} 930 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -600 0 0 {name=Rload1 w=1.5e-6 l=1.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -630 0 0 {name=l65 sig_type=std_logic lab=vdd_lna}
C {lab_pin.sym} 300 -570 0 0 {name=l66 sig_type=std_logic lab=c1}
T {236 ohm shunt: it holds the stage-1 swing at code 15 so that the main cascode stays under 1.57 V at the fast cold crossing} 330 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 300 0 0 {name=Ccouple model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 270 0 0 {name=l67 sig_type=std_logic lab=c1}
C {lab_pin.sym} 300 330 0 0 {name=l68 sig_type=std_logic lab=b3}
T {150 fF interstage coupling, 18 ohm at 60 GHz} 330 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 500 0 0 {name=Rfeed3 w=0.5e-6 l=1.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 470 0 0 {name=l69 sig_type=std_logic lab=vb_q3}
C {lab_pin.sym} 300 530 0 0 {name=l70 sig_type=std_logic lab=b3}
T {1 kohm feed, same as Rfeed1 so the bias replica scales} 330 480 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3000 300 0 0 {name=Q3a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 270 0 0 {name=lQ3ac sig_type=std_logic lab=n3}
C {lab_pin.sym} 2980 300 0 0 {name=lQ3ab sig_type=std_logic lab=b3}
C {lab_pin.sym} 3020 330 0 0 {name=lQ3ae sig_type=std_logic lab=e3}
C {lab_pin.sym} 3020 300 0 0 {name=lQ3as sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3200 300 0 0 {name=Q3b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3220 270 0 0 {name=lQ3bc sig_type=std_logic lab=n3}
C {lab_pin.sym} 3180 300 0 0 {name=lQ3bb sig_type=std_logic lab=b3}
C {lab_pin.sym} 3220 330 0 0 {name=lQ3be sig_type=std_logic lab=e3}
C {lab_pin.sym} 3220 300 0 0 {name=lQ3bs sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3400 300 0 0 {name=Q3c model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3420 270 0 0 {name=lQ3cc sig_type=std_logic lab=n3}
C {lab_pin.sym} 3380 300 0 0 {name=lQ3cb sig_type=std_logic lab=b3}
C {lab_pin.sym} 3420 330 0 0 {name=lQ3ce sig_type=std_logic lab=e3}
C {lab_pin.sym} 3420 300 0 0 {name=lQ3cs sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3600 300 0 0 {name=Q3d model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3620 270 0 0 {name=lQ3dc sig_type=std_logic lab=n3}
C {lab_pin.sym} 3580 300 0 0 {name=lQ3db sig_type=std_logic lab=b3}
C {lab_pin.sym} 3620 330 0 0 {name=lQ3de sig_type=std_logic lab=e3}
C {lab_pin.sym} 3620 300 0 0 {name=lQ3ds sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3800 300 0 0 {name=Q3e model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3820 270 0 0 {name=lQ3ec sig_type=std_logic lab=n3}
C {lab_pin.sym} 3780 300 0 0 {name=lQ3eb sig_type=std_logic lab=b3}
C {lab_pin.sym} 3820 330 0 0 {name=lQ3ee sig_type=std_logic lab=e3}
C {lab_pin.sym} 3820 300 0 0 {name=lQ3es sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 4000 300 0 0 {name=Q3f model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4020 270 0 0 {name=lQ3fc sig_type=std_logic lab=n3}
C {lab_pin.sym} 3980 300 0 0 {name=lQ3fb sig_type=std_logic lab=b3}
C {lab_pin.sym} 4020 330 0 0 {name=lQ3fe sig_type=std_logic lab=e3}
C {lab_pin.sym} 4020 300 0 0 {name=lQ3fs sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 4200 300 0 0 {name=Q3g model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4220 270 0 0 {name=lQ3gc sig_type=std_logic lab=n3}
C {lab_pin.sym} 4180 300 0 0 {name=lQ3gb sig_type=std_logic lab=b3}
C {lab_pin.sym} 4220 330 0 0 {name=lQ3ge sig_type=std_logic lab=e3}
C {lab_pin.sym} 4220 300 0 0 {name=lQ3gs sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 4400 300 0 0 {name=Q3h model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4420 270 0 0 {name=lQ3hc sig_type=std_logic lab=n3}
C {lab_pin.sym} 4380 300 0 0 {name=lQ3hb sig_type=std_logic lab=b3}
C {lab_pin.sym} 4420 330 0 0 {name=lQ3he sig_type=std_logic lab=e3}
C {lab_pin.sym} 4420 300 0 0 {name=lQ3hs sig_type=std_logic lab=vss}
T {Q3: eight separate Nx=1 units, 0.5 mA each, so the stage-1 tank carries eight area draws; low re keeps Rdegen3 near 3 (re + 1/gm)} 3040 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3020 600 0 0 {name=Rdegen3 w=10e-6 l=0.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3020 570 0 0 {name=l75 sig_type=std_logic lab=e3}
C {lab_pin.sym} 3020 630 0 0 {name=l76 sig_type=std_logic lab=vss}
T {30 ohm, three times re + 1/gm of Q3 at 4 mA, so the gain is Rload2/Rdegen3} 3050 580 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3000 0 0 0 {name=Q4a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 -30 0 0 {name=lQ4ac sig_type=std_logic lab=out}
C {lab_pin.sym} 2980 0 0 0 {name=lQ4ab sig_type=std_logic lab=vcas}
C {lab_pin.sym} 3020 30 0 0 {name=lQ4ae sig_type=std_logic lab=n3}
C {lab_pin.sym} 3020 0 0 0 {name=lQ4as sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3200 0 0 0 {name=Q4b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3220 -30 0 0 {name=lQ4bc sig_type=std_logic lab=out}
C {lab_pin.sym} 3180 0 0 0 {name=lQ4bb sig_type=std_logic lab=vcas}
C {lab_pin.sym} 3220 30 0 0 {name=lQ4be sig_type=std_logic lab=n3}
C {lab_pin.sym} 3220 0 0 0 {name=lQ4bs sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3400 0 0 0 {name=Q4c model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3420 -30 0 0 {name=lQ4cc sig_type=std_logic lab=out}
C {lab_pin.sym} 3380 0 0 0 {name=lQ4cb sig_type=std_logic lab=vcas}
C {lab_pin.sym} 3420 30 0 0 {name=lQ4ce sig_type=std_logic lab=n3}
C {lab_pin.sym} 3420 0 0 0 {name=lQ4cs sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3600 0 0 0 {name=Q4d model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3620 -30 0 0 {name=lQ4dc sig_type=std_logic lab=out}
C {lab_pin.sym} 3580 0 0 0 {name=lQ4db sig_type=std_logic lab=vcas}
C {lab_pin.sym} 3620 30 0 0 {name=lQ4de sig_type=std_logic lab=n3}
C {lab_pin.sym} 3620 0 0 0 {name=lQ4ds sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3800 0 0 0 {name=Q4e model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3820 -30 0 0 {name=lQ4ec sig_type=std_logic lab=out}
C {lab_pin.sym} 3780 0 0 0 {name=lQ4eb sig_type=std_logic lab=vcas}
C {lab_pin.sym} 3820 30 0 0 {name=lQ4ee sig_type=std_logic lab=n3}
C {lab_pin.sym} 3820 0 0 0 {name=lQ4es sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 4000 0 0 0 {name=Q4f model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4020 -30 0 0 {name=lQ4fc sig_type=std_logic lab=out}
C {lab_pin.sym} 3980 0 0 0 {name=lQ4fb sig_type=std_logic lab=vcas}
C {lab_pin.sym} 4020 30 0 0 {name=lQ4fe sig_type=std_logic lab=n3}
C {lab_pin.sym} 4020 0 0 0 {name=lQ4fs sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 4200 0 0 0 {name=Q4g model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4220 -30 0 0 {name=lQ4gc sig_type=std_logic lab=out}
C {lab_pin.sym} 4180 0 0 0 {name=lQ4gb sig_type=std_logic lab=vcas}
C {lab_pin.sym} 4220 30 0 0 {name=lQ4ge sig_type=std_logic lab=n3}
C {lab_pin.sym} 4220 0 0 0 {name=lQ4gs sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 4400 0 0 0 {name=Q4h model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4420 -30 0 0 {name=lQ4hc sig_type=std_logic lab=out}
C {lab_pin.sym} 4380 0 0 0 {name=lQ4hb sig_type=std_logic lab=vcas}
C {lab_pin.sym} 4420 30 0 0 {name=lQ4he sig_type=std_logic lab=n3}
C {lab_pin.sym} 4420 0 0 0 {name=lQ4hs sig_type=std_logic lab=vss}
T {cascode, eight units like Q3, each with its own area draw} 3040 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3020 -300 0 0 {name=Rload2 w=3e-6 l=1.45e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3020 -330 0 0 {name=l81 sig_type=std_logic lab=vdd_lna}
C {lab_pin.sym} 3020 -270 0 0 {name=l82 sig_type=std_logic lab=out}
T {150 ohm shunt load, dominates the balun load so the stage gain is a resistor ratio; more takes Q4 over 1.57 V at code 15} 3050 -320 0 0 0.2 0.2 {}
