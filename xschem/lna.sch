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
C {sg13g2_pr/cap_cpara.sym} 0 400 0 0 {name=Cwire1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l5 sig_type=std_logic lab=b1}
C {lab_pin.sym} 0 430 0 0 {name=l6 sig_type=std_logic lab=vss}
T {estimated base wire} 30 380 0 0 0.2 0.2 {}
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
C {sg13g2_pr/npn13G2.sym} 300 -300 0 0 {name=Qmain1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 -330 0 0 {name=lm0c sig_type=std_logic lab=c1}
C {lab_pin.sym} 280 -300 0 0 {name=lm0b sig_type=std_logic lab=vcas}
C {lab_pin.sym} 320 -270 0 0 {name=lm0e sig_type=std_logic lab=n1}
C {lab_pin.sym} 320 -300 0 0 {name=lm0s sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 500 -300 0 0 {name=Qmain2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 -330 0 0 {name=lm1c sig_type=std_logic lab=c1}
C {lab_pin.sym} 480 -300 0 0 {name=lm1b sig_type=std_logic lab=vcas}
C {lab_pin.sym} 520 -270 0 0 {name=lm1e sig_type=std_logic lab=n1}
C {lab_pin.sym} 520 -300 0 0 {name=lm1s sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 700 -300 0 0 {name=Qmain3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 -330 0 0 {name=lm2c sig_type=std_logic lab=c1}
C {lab_pin.sym} 680 -300 0 0 {name=lm2b sig_type=std_logic lab=vcas}
C {lab_pin.sym} 720 -270 0 0 {name=lm2e sig_type=std_logic lab=n1}
C {lab_pin.sym} 720 -300 0 0 {name=lm2s sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 -300 0 0 {name=Qmain4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 -330 0 0 {name=lm3c sig_type=std_logic lab=c1}
C {lab_pin.sym} 880 -300 0 0 {name=lm3b sig_type=std_logic lab=vcas}
C {lab_pin.sym} 920 -270 0 0 {name=lm3e sig_type=std_logic lab=n1}
C {lab_pin.sym} 920 -300 0 0 {name=lm3s sig_type=std_logic lab=vss}
T {main cascode: four separate Nx=1 units, so their capacitance on the stage-1 tank averages four mismatch draws} 300 -380 0 0 0.2 0.2 {}
T {twin: twenty units of the same kind, 1:5 by count in the low range} 300 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1100 -300 0 0 {name=Qtwin1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1120 -330 0 0 {name=lt0c sig_type=std_logic lab=vdd_lna}
C {lab_pin.sym} 1080 -300 0 0 {name=lt0b sig_type=std_logic lab=twin}
C {lab_pin.sym} 1120 -270 0 0 {name=lt0e sig_type=std_logic lab=n1}
C {lab_pin.sym} 1120 -300 0 0 {name=lt0s sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1300 -300 0 0 {name=Qtwin2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1320 -330 0 0 {name=lt1c sig_type=std_logic lab=vdd_lna}
C {lab_pin.sym} 1280 -300 0 0 {name=lt1b sig_type=std_logic lab=twin}
C {lab_pin.sym} 1320 -270 0 0 {name=lt1e sig_type=std_logic lab=n1}
C {lab_pin.sym} 1320 -300 0 0 {name=lt1s sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 -300 0 0 {name=Qtwin3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 -330 0 0 {name=lt2c sig_type=std_logic lab=vdd_lna}
C {lab_pin.sym} 1480 -300 0 0 {name=lt2b sig_type=std_logic lab=twin}
C {lab_pin.sym} 1520 -270 0 0 {name=lt2e sig_type=std_logic lab=n1}
C {lab_pin.sym} 1520 -300 0 0 {name=lt2s sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1700 -300 0 0 {name=Qtwin4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1720 -330 0 0 {name=lt3c sig_type=std_logic lab=vdd_lna}
C {lab_pin.sym} 1680 -300 0 0 {name=lt3b sig_type=std_logic lab=twin}
C {lab_pin.sym} 1720 -270 0 0 {name=lt3e sig_type=std_logic lab=n1}
C {lab_pin.sym} 1720 -300 0 0 {name=lt3s sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1900 -300 0 0 {name=Qtwin5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1920 -330 0 0 {name=lt4c sig_type=std_logic lab=vdd_lna}
C {lab_pin.sym} 1880 -300 0 0 {name=lt4b sig_type=std_logic lab=twin}
C {lab_pin.sym} 1920 -270 0 0 {name=lt4e sig_type=std_logic lab=n1}
C {lab_pin.sym} 1920 -300 0 0 {name=lt4s sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2100 -300 0 0 {name=Qtwin6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 -330 0 0 {name=lt5c sig_type=std_logic lab=vdd_lna}
C {lab_pin.sym} 2080 -300 0 0 {name=lt5b sig_type=std_logic lab=twin}
C {lab_pin.sym} 2120 -270 0 0 {name=lt5e sig_type=std_logic lab=n1}
C {lab_pin.sym} 2120 -300 0 0 {name=lt5s sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2300 -300 0 0 {name=Qtwin7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2320 -330 0 0 {name=lt6c sig_type=std_logic lab=vdd_lna}
C {lab_pin.sym} 2280 -300 0 0 {name=lt6b sig_type=std_logic lab=twin}
C {lab_pin.sym} 2320 -270 0 0 {name=lt6e sig_type=std_logic lab=n1}
C {lab_pin.sym} 2320 -300 0 0 {name=lt6s sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2500 -300 0 0 {name=Qtwin8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2520 -330 0 0 {name=lt7c sig_type=std_logic lab=vdd_lna}
C {lab_pin.sym} 2480 -300 0 0 {name=lt7b sig_type=std_logic lab=twin}
C {lab_pin.sym} 2520 -270 0 0 {name=lt7e sig_type=std_logic lab=n1}
C {lab_pin.sym} 2520 -300 0 0 {name=lt7s sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2700 -300 0 0 {name=Qtwin9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2720 -330 0 0 {name=lt8c sig_type=std_logic lab=vdd_lna}
C {lab_pin.sym} 2680 -300 0 0 {name=lt8b sig_type=std_logic lab=twin}
C {lab_pin.sym} 2720 -270 0 0 {name=lt8e sig_type=std_logic lab=n1}
C {lab_pin.sym} 2720 -300 0 0 {name=lt8s sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2900 -300 0 0 {name=Qtwin10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2920 -330 0 0 {name=lt9c sig_type=std_logic lab=vdd_lna}
C {lab_pin.sym} 2880 -300 0 0 {name=lt9b sig_type=std_logic lab=twin}
C {lab_pin.sym} 2920 -270 0 0 {name=lt9e sig_type=std_logic lab=n1}
C {lab_pin.sym} 2920 -300 0 0 {name=lt9s sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3100 -300 0 0 {name=Qtwin11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3120 -330 0 0 {name=lt10c sig_type=std_logic lab=vdd_lna}
C {lab_pin.sym} 3080 -300 0 0 {name=lt10b sig_type=std_logic lab=twin}
C {lab_pin.sym} 3120 -270 0 0 {name=lt10e sig_type=std_logic lab=n1}
C {lab_pin.sym} 3120 -300 0 0 {name=lt10s sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3300 -300 0 0 {name=Qtwin12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3320 -330 0 0 {name=lt11c sig_type=std_logic lab=vdd_lna}
C {lab_pin.sym} 3280 -300 0 0 {name=lt11b sig_type=std_logic lab=twin}
C {lab_pin.sym} 3320 -270 0 0 {name=lt11e sig_type=std_logic lab=n1}
C {lab_pin.sym} 3320 -300 0 0 {name=lt11s sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3500 -300 0 0 {name=Qtwin13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3520 -330 0 0 {name=lt12c sig_type=std_logic lab=vdd_lna}
C {lab_pin.sym} 3480 -300 0 0 {name=lt12b sig_type=std_logic lab=twin}
C {lab_pin.sym} 3520 -270 0 0 {name=lt12e sig_type=std_logic lab=n1}
C {lab_pin.sym} 3520 -300 0 0 {name=lt12s sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3700 -300 0 0 {name=Qtwin14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3720 -330 0 0 {name=lt13c sig_type=std_logic lab=vdd_lna}
C {lab_pin.sym} 3680 -300 0 0 {name=lt13b sig_type=std_logic lab=twin}
C {lab_pin.sym} 3720 -270 0 0 {name=lt13e sig_type=std_logic lab=n1}
C {lab_pin.sym} 3720 -300 0 0 {name=lt13s sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3900 -300 0 0 {name=Qtwin15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3920 -330 0 0 {name=lt14c sig_type=std_logic lab=vdd_lna}
C {lab_pin.sym} 3880 -300 0 0 {name=lt14b sig_type=std_logic lab=twin}
C {lab_pin.sym} 3920 -270 0 0 {name=lt14e sig_type=std_logic lab=n1}
C {lab_pin.sym} 3920 -300 0 0 {name=lt14s sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 4100 -300 0 0 {name=Qtwin16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4120 -330 0 0 {name=lt15c sig_type=std_logic lab=vdd_lna}
C {lab_pin.sym} 4080 -300 0 0 {name=lt15b sig_type=std_logic lab=twin}
C {lab_pin.sym} 4120 -270 0 0 {name=lt15e sig_type=std_logic lab=n1}
C {lab_pin.sym} 4120 -300 0 0 {name=lt15s sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 4300 -300 0 0 {name=Qtwin17 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4320 -330 0 0 {name=lt16c sig_type=std_logic lab=vdd_lna}
C {lab_pin.sym} 4280 -300 0 0 {name=lt16b sig_type=std_logic lab=twin}
C {lab_pin.sym} 4320 -270 0 0 {name=lt16e sig_type=std_logic lab=n1}
C {lab_pin.sym} 4320 -300 0 0 {name=lt16s sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 4500 -300 0 0 {name=Qtwin18 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4520 -330 0 0 {name=lt17c sig_type=std_logic lab=vdd_lna}
C {lab_pin.sym} 4480 -300 0 0 {name=lt17b sig_type=std_logic lab=twin}
C {lab_pin.sym} 4520 -270 0 0 {name=lt17e sig_type=std_logic lab=n1}
C {lab_pin.sym} 4520 -300 0 0 {name=lt17s sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 4700 -300 0 0 {name=Qtwin19 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4720 -330 0 0 {name=lt18c sig_type=std_logic lab=vdd_lna}
C {lab_pin.sym} 4680 -300 0 0 {name=lt18b sig_type=std_logic lab=twin}
C {lab_pin.sym} 4720 -270 0 0 {name=lt18e sig_type=std_logic lab=n1}
C {lab_pin.sym} 4720 -300 0 0 {name=lt18s sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 4900 -300 0 0 {name=Qtwin20 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4920 -330 0 0 {name=lt19c sig_type=std_logic lab=vdd_lna}
C {lab_pin.sym} 4880 -300 0 0 {name=lt19b sig_type=std_logic lab=twin}
C {lab_pin.sym} 4920 -270 0 0 {name=lt19e sig_type=std_logic lab=n1}
C {lab_pin.sym} 4920 -300 0 0 {name=lt19s sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=Ctwin model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l59 sig_type=std_logic lab=twin}
C {lab_pin.sym} 700 30 0 0 {name=l60 sig_type=std_logic lab=vss}
T {0.9 pF bypass, holds the twin bases at AC ground in the low range} 730 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=Ccascode model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l61 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 900 30 0 0 {name=l62 sig_type=std_logic lab=vss}
T {0.9 pF cascode base bypass} 930 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 0 0 0 {name=Cwire2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l63 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1100 30 0 0 {name=l64 sig_type=std_logic lab=vss}
T {estimated collector wire} 1130 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -600 0 0 {name=Rload1 w=1.5e-6 l=8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -630 0 0 {name=l65 sig_type=std_logic lab=vdd_lna}
C {lab_pin.sym} 300 -570 0 0 {name=l66 sig_type=std_logic lab=c1}
T {1.4 kohm shunt, Q near 5 with the coil loss, so that a slow HBT corner pulls the tank down towards 60 GHz} 330 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 300 0 0 {name=Ccouple model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 270 0 0 {name=l67 sig_type=std_logic lab=c1}
C {lab_pin.sym} 300 330 0 0 {name=l68 sig_type=std_logic lab=b3}
T {150 fF interstage coupling, 18 ohm at 60 GHz} 330 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 500 0 0 {name=Rfeed3 w=0.5e-6 l=1.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 470 0 0 {name=l69 sig_type=std_logic lab=vb_q3}
C {lab_pin.sym} 300 530 0 0 {name=l70 sig_type=std_logic lab=b3}
T {1 kohm feed, same as Rfeed1 so the bias replica scales} 330 480 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3000 300 0 0 {name=Q3a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 270 0 0 {name=lq3u0c sig_type=std_logic lab=n3}
C {lab_pin.sym} 2980 300 0 0 {name=lq3u0b sig_type=std_logic lab=b3}
C {lab_pin.sym} 3020 330 0 0 {name=lq3u0e sig_type=std_logic lab=e3}
C {lab_pin.sym} 3020 300 0 0 {name=lq3u0s sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3200 300 0 0 {name=Q3b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3220 270 0 0 {name=lq3u1c sig_type=std_logic lab=n3}
C {lab_pin.sym} 3180 300 0 0 {name=lq3u1b sig_type=std_logic lab=b3}
C {lab_pin.sym} 3220 330 0 0 {name=lq3u1e sig_type=std_logic lab=e3}
C {lab_pin.sym} 3220 300 0 0 {name=lq3u1s sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3400 300 0 0 {name=Q3c model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3420 270 0 0 {name=lq3u2c sig_type=std_logic lab=n3}
C {lab_pin.sym} 3380 300 0 0 {name=lq3u2b sig_type=std_logic lab=b3}
C {lab_pin.sym} 3420 330 0 0 {name=lq3u2e sig_type=std_logic lab=e3}
C {lab_pin.sym} 3420 300 0 0 {name=lq3u2s sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3600 300 0 0 {name=Q3d model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3620 270 0 0 {name=lq3u3c sig_type=std_logic lab=n3}
C {lab_pin.sym} 3580 300 0 0 {name=lq3u3b sig_type=std_logic lab=b3}
C {lab_pin.sym} 3620 330 0 0 {name=lq3u3e sig_type=std_logic lab=e3}
C {lab_pin.sym} 3620 300 0 0 {name=lq3u3s sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3800 300 0 0 {name=Q3e model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3820 270 0 0 {name=lq3u4c sig_type=std_logic lab=n3}
C {lab_pin.sym} 3780 300 0 0 {name=lq3u4b sig_type=std_logic lab=b3}
C {lab_pin.sym} 3820 330 0 0 {name=lq3u4e sig_type=std_logic lab=e3}
C {lab_pin.sym} 3820 300 0 0 {name=lq3u4s sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 4000 300 0 0 {name=Q3f model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4020 270 0 0 {name=lq3u5c sig_type=std_logic lab=n3}
C {lab_pin.sym} 3980 300 0 0 {name=lq3u5b sig_type=std_logic lab=b3}
C {lab_pin.sym} 4020 330 0 0 {name=lq3u5e sig_type=std_logic lab=e3}
C {lab_pin.sym} 4020 300 0 0 {name=lq3u5s sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 4200 300 0 0 {name=Q3g model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4220 270 0 0 {name=lq3u6c sig_type=std_logic lab=n3}
C {lab_pin.sym} 4180 300 0 0 {name=lq3u6b sig_type=std_logic lab=b3}
C {lab_pin.sym} 4220 330 0 0 {name=lq3u6e sig_type=std_logic lab=e3}
C {lab_pin.sym} 4220 300 0 0 {name=lq3u6s sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 4400 300 0 0 {name=Q3h model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4420 270 0 0 {name=lq3u7c sig_type=std_logic lab=n3}
C {lab_pin.sym} 4380 300 0 0 {name=lq3u7b sig_type=std_logic lab=b3}
C {lab_pin.sym} 4420 330 0 0 {name=lq3u7e sig_type=std_logic lab=e3}
C {lab_pin.sym} 4420 300 0 0 {name=lq3u7s sig_type=std_logic lab=vss}
T {Q3: eight separate Nx=1 units, 0.5 mA each, low re so Rdegen3 stays near 3 (re + 1/gm);} 3000 220 0 0 0.2 0.2 {}
T {its capacitance tunes the stage-1 tank, so eight mismatch draws in place of one cut its gain spread by 2.8} 3000 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3020 600 0 0 {name=Rdegen3 w=10e-6 l=0.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3020 570 0 0 {name=l75 sig_type=std_logic lab=e3}
C {lab_pin.sym} 3020 630 0 0 {name=l76 sig_type=std_logic lab=vss}
T {30 ohm, three times re + 1/gm of Q3 at 4 mA, so the gain is Rload2/Rdegen3} 3050 580 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3000 0 0 0 {name=Q4a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 -30 0 0 {name=lq4u0c sig_type=std_logic lab=out}
C {lab_pin.sym} 2980 0 0 0 {name=lq4u0b sig_type=std_logic lab=vcas}
C {lab_pin.sym} 3020 30 0 0 {name=lq4u0e sig_type=std_logic lab=n3}
C {lab_pin.sym} 3020 0 0 0 {name=lq4u0s sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3200 0 0 0 {name=Q4b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3220 -30 0 0 {name=lq4u1c sig_type=std_logic lab=out}
C {lab_pin.sym} 3180 0 0 0 {name=lq4u1b sig_type=std_logic lab=vcas}
C {lab_pin.sym} 3220 30 0 0 {name=lq4u1e sig_type=std_logic lab=n3}
C {lab_pin.sym} 3220 0 0 0 {name=lq4u1s sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3400 0 0 0 {name=Q4c model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3420 -30 0 0 {name=lq4u2c sig_type=std_logic lab=out}
C {lab_pin.sym} 3380 0 0 0 {name=lq4u2b sig_type=std_logic lab=vcas}
C {lab_pin.sym} 3420 30 0 0 {name=lq4u2e sig_type=std_logic lab=n3}
C {lab_pin.sym} 3420 0 0 0 {name=lq4u2s sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3600 0 0 0 {name=Q4d model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3620 -30 0 0 {name=lq4u3c sig_type=std_logic lab=out}
C {lab_pin.sym} 3580 0 0 0 {name=lq4u3b sig_type=std_logic lab=vcas}
C {lab_pin.sym} 3620 30 0 0 {name=lq4u3e sig_type=std_logic lab=n3}
C {lab_pin.sym} 3620 0 0 0 {name=lq4u3s sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3800 0 0 0 {name=Q4e model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3820 -30 0 0 {name=lq4u4c sig_type=std_logic lab=out}
C {lab_pin.sym} 3780 0 0 0 {name=lq4u4b sig_type=std_logic lab=vcas}
C {lab_pin.sym} 3820 30 0 0 {name=lq4u4e sig_type=std_logic lab=n3}
C {lab_pin.sym} 3820 0 0 0 {name=lq4u4s sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 4000 0 0 0 {name=Q4f model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4020 -30 0 0 {name=lq4u5c sig_type=std_logic lab=out}
C {lab_pin.sym} 3980 0 0 0 {name=lq4u5b sig_type=std_logic lab=vcas}
C {lab_pin.sym} 4020 30 0 0 {name=lq4u5e sig_type=std_logic lab=n3}
C {lab_pin.sym} 4020 0 0 0 {name=lq4u5s sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 4200 0 0 0 {name=Q4g model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4220 -30 0 0 {name=lq4u6c sig_type=std_logic lab=out}
C {lab_pin.sym} 4180 0 0 0 {name=lq4u6b sig_type=std_logic lab=vcas}
C {lab_pin.sym} 4220 30 0 0 {name=lq4u6e sig_type=std_logic lab=n3}
C {lab_pin.sym} 4220 0 0 0 {name=lq4u6s sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 4400 0 0 0 {name=Q4h model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4420 -30 0 0 {name=lq4u7c sig_type=std_logic lab=out}
C {lab_pin.sym} 4380 0 0 0 {name=lq4u7b sig_type=std_logic lab=vcas}
C {lab_pin.sym} 4420 30 0 0 {name=lq4u7e sig_type=std_logic lab=n3}
C {lab_pin.sym} 4420 0 0 0 {name=lq4u7s sig_type=std_logic lab=vss}
T {cascode: eight separate Nx=1 units like Q3, its capacitance loads the output} 3000 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3020 -300 0 0 {name=Rload2 w=3e-6 l=1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3020 -330 0 0 {name=l81 sig_type=std_logic lab=vdd_lna}
C {lab_pin.sym} 3020 -270 0 0 {name=l82 sig_type=std_logic lab=out}
T {110 ohm shunt load, dominates the balun load so the stage gain is a resistor ratio} 3050 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3200 0 0 0 {name=Cwire3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3200 -30 0 0 {name=l83 sig_type=std_logic lab=out}
C {lab_pin.sym} 3200 30 0 0 {name=l84 sig_type=std_logic lab=vss}
T {estimated output wire} 3230 -20 0 0 0.2 0.2 {}
