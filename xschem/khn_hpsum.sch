v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {khn_hpsum} -400 -700 0 0 0.5 0.5 {}
C {iopin.sym} -400 -420 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -390 0 0 {name=p2 lab=VSS}
C {iopin.sym} 1300 560 0 0 {name=p3 lab=C1B}
C {iopin.sym} 1920 820 0 0 {name=p4 lab=X1}
C {opin.sym} 2350 400 0 1 {name=p5 lab=HP}
C {ipin.sym} -400 -360 0 0 {name=p6 lab=VREF}
C {ipin.sym} -200 620 0 0 {name=p7 lab=IB}
C {ipin.sym} -400 -330 0 0 {name=p8 lab=PD}
C {ipin.sym} -400 -300 0 0 {name=p9 lab=PDB}
C {opin.sym} 2050 520 0 1 {name=p10 lab=LBA}
C {ipin.sym} 2120 700 0 0 {name=p11 lab=LBB}
N 1220 330 1220 480 {lab=C1B}
N 1220 480 1300 480 {lab=C1B}
N 1300 480 1740 480 {lab=C1B}
N 1740 480 2160 480 {lab=C1B}
N 1300 480 1300 560 {lab=C1B}
N 1740 480 1740 300 {lab=C1B}
N 1740 300 1780 300 {lab=C1B}
N 2220 270 2220 240 {lab=C1B}
N 2220 240 2160 240 {lab=C1B}
N 2160 240 2160 480 {lab=C1B}
N 2160 480 2160 800 {lab=C1B}
N 2160 800 2220 800 {lab=C1B}
N 2220 800 2220 870 {lab=C1B}
N 2220 300 2250 300 {lab=C1B}
N 2250 300 2250 240 {lab=C1B}
N 2250 240 2220 240 {lab=C1B}
N 1880 900 1880 960 {lab=HOLD}
N 2030 900 2030 960 {lab=HOLD}
N 2180 900 2180 960 {lab=HOLD}
N 1880 960 2030 960 {lab=HOLD}
N 2030 960 2180 960 {lab=HOLD}
N 1120 980 1120 1040 {lab=HOLD}
N 1120 1040 1120 1120 {lab=HOLD}
N 1120 1040 1800 1040 {lab=HOLD}
N 1800 1040 1800 960 {lab=HOLD}
N 1800 960 1880 960 {lab=HOLD}
N 2220 330 2220 400 {lab=HP}
N 2220 400 2350 400 {lab=HP}
N -200 620 -80 620 {lab=IB}
N -80 620 80 620 {lab=IB}
N 80 620 120 620 {lab=IB}
N 120 620 280 620 {lab=IB}
N 280 620 480 620 {lab=IB}
N 120 670 120 620 {lab=IB}
N 80 700 80 620 {lab=IB}
N 280 700 280 620 {lab=IB}
N 480 700 480 620 {lab=IB}
N -80 670 -80 620 {lab=IB}
N 1820 330 1820 520 {lab=LBA}
N 1820 520 1820 670 {lab=LBA}
N 1820 520 1950 520 {lab=LBA}
N 1950 520 2050 520 {lab=LBA}
N 1950 520 1950 570 {lab=LBA}
N 2180 300 2120 300 {lab=LBB}
N 2120 300 2120 700 {lab=LBB}
N 2120 700 2070 700 {lab=LBB}
N 2070 700 2070 870 {lab=LBB}
N 1220 130 1220 200 {lab=MID}
N 1220 200 1220 270 {lab=MID}
N 1620 330 1620 600 {lab=MIRROR}
N 1620 600 1620 640 {lab=MIRROR}
N 1620 640 1620 670 {lab=MIRROR}
N 1580 700 1580 640 {lab=MIRROR}
N 1580 640 1620 640 {lab=MIRROR}
N 1780 700 1780 600 {lab=MIRROR}
N 1780 600 1620 600 {lab=MIRROR}
N 320 130 320 160 {lab=PBIAS}
N 320 160 320 190 {lab=PBIAS}
N 320 190 320 420 {lab=PBIAS}
N 320 420 320 490 {lab=PBIAS}
N 280 100 280 160 {lab=PBIAS}
N 280 160 320 160 {lab=PBIAS}
N 220 -120 220 160 {lab=PBIAS}
N 220 160 280 160 {lab=PBIAS}
N 320 190 900 190 {lab=PBIAS}
N 900 190 900 220 {lab=PBIAS}
N 320 420 160 420 {lab=PBIAS}
N 160 420 160 950 {lab=PBIAS}
N 160 950 180 950 {lab=PBIAS}
N 520 330 520 360 {lab=PCASC}
N 520 360 520 450 {lab=PCASC}
N 520 450 520 670 {lab=PCASC}
N 480 300 480 360 {lab=PCASC}
N 480 360 520 360 {lab=PCASC}
N 360 -120 360 360 {lab=PCASC}
N 360 360 480 360 {lab=PCASC}
N 520 450 1160 450 {lab=PCASC}
N 1160 450 1160 300 {lab=PCASC}
N 1160 300 1180 300 {lab=PCASC}
N 900 280 900 320 {lab=PFILT}
N 900 320 1000 320 {lab=PFILT}
N 1000 320 1060 320 {lab=PFILT}
N 1060 320 1100 320 {lab=PFILT}
N 1100 320 1100 100 {lab=PFILT}
N 1100 100 1180 100 {lab=PFILT}
N 1000 320 1000 350 {lab=PFILT}
N 1060 -120 1060 320 {lab=PFILT}
N 520 130 520 160 {lab=PTAIL}
N 520 160 520 270 {lab=PTAIL}
N 480 100 480 160 {lab=PTAIL}
N 480 160 520 160 {lab=PTAIL}
N 440 -120 440 20 {lab=PTAIL}
N 440 20 440 160 {lab=PTAIL}
N 440 160 480 160 {lab=PTAIL}
N 440 20 1640 20 {lab=PTAIL}
N 1640 20 1640 100 {lab=PTAIL}
N 1640 100 1680 100 {lab=PTAIL}
N 220 980 220 1040 {lab=RAMP}
N 220 1040 220 1120 {lab=RAMP}
N 220 1040 320 1040 {lab=RAMP}
N 320 1040 480 1040 {lab=RAMP}
N 320 1040 320 1070 {lab=RAMP}
N 480 950 480 1040 {lab=RAMP}
N 480 1040 480 1150 {lab=RAMP}
N 520 980 520 1040 {lab=RAMP_N}
N 520 1040 520 1120 {lab=RAMP_N}
N 880 950 880 1040 {lab=RAMP_N}
N 880 1040 880 1150 {lab=RAMP_N}
N 520 1040 800 1040 {lab=RAMP_N}
N 800 1040 880 1040 {lab=RAMP_N}
N 920 980 920 1040 {lab=READY}
N 920 1040 920 1120 {lab=READY}
N 1080 950 1080 1040 {lab=READY}
N 1080 1040 1080 1150 {lab=READY}
N 920 1040 1000 1040 {lab=READY}
N 1000 1040 1080 1040 {lab=READY}
N 320 670 320 600 {lab=SINK}
N 320 600 320 550 {lab=SINK}
N 1720 130 1720 240 {lab=TAIL}
N 1620 240 1650 240 {lab=TAIL}
N 1650 240 1720 240 {lab=TAIL}
N 1720 240 1820 240 {lab=TAIL}
N 1820 240 1850 240 {lab=TAIL}
N 1620 270 1620 240 {lab=TAIL}
N 1820 270 1820 240 {lab=TAIL}
N 1620 300 1650 300 {lab=TAIL}
N 1650 300 1650 240 {lab=TAIL}
N 1820 300 1850 300 {lab=TAIL}
N 1850 300 1850 240 {lab=TAIL}
N 1920 870 1920 820 {lab=X1}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 700 0 0 {name=MNB l=8u w=1u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 700 0 0 {name=MSIB l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 700 0 0 {name=MNP l=8u w=1u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 520 0 0 {name=MNPC l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 100 0 0 {name=MPB l=4u w=2u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 700 0 0 {name=MNT l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 100 0 0 {name=MPTD l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 300 0 0 {name=MPCS l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 900 250 0 0 {name=RF w=0.5e-6 l=500e-6 model=rppd body=VDD b=0 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1000 380 0 0 {name=CF model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -150 0 0 {name=MSPB l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -150 0 0 {name=MSPC l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -150 0 0 {name=MSPT l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -150 0 0 {name=MSPF l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 100 0 0 {name=MPS l=4u w=2u ng=1 m=16 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 300 0 0 {name=MPSC l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 100 0 0 {name=MPT l=4u w=2u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 300 0 0 {name=MP1 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 300 0 0 {name=MP2 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 700 0 0 {name=MN1 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 700 0 0 {name=MN2 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1950 600 0 0 {name=CC model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 300 0 0 {name=MCG l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 900 0 0 {name=MH1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 900 0 0 {name=MH2 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2050 900 0 0 {name=MH3 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 950 0 0 {name=MPR l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1150 0 0 {name=MNR l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 320 1100 0 0 {name=CR model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 950 0 0 {name=MI1P l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1150 0 0 {name=MI1N l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 950 0 0 {name=MI2P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1150 0 0 {name=MI2N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 950 0 0 {name=MI3P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 1150 0 0 {name=MI3N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 700 0 1 {name=l1 lab=VSS}
C {lab_pin.sym} -80 700 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 320 700 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 320 520 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 520 700 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 1620 700 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 1820 700 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 1920 900 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 2220 900 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 2070 900 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 220 1150 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 520 1150 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 920 1150 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 1120 1150 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 120 730 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -80 730 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 320 730 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 520 730 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 1620 730 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1820 730 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 1920 930 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 2220 930 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 2070 930 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 220 1180 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 520 1180 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 920 1180 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 1120 1180 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 320 70 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 320 100 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 520 70 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 520 100 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 220 -180 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 220 -150 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 360 -180 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 360 -150 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 440 -180 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 440 -150 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1060 -180 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 1060 -150 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 1220 70 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 1220 100 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1720 70 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 1720 100 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 220 920 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} 220 950 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 520 920 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 520 950 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 920 920 0 1 {name=l48 lab=VDD}
C {lab_pin.sym} 920 950 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1120 920 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 1120 950 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 520 300 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 1220 300 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 1000 410 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 1950 630 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 320 1130 0 1 {name=l56 lab=VSS}
C {lab_pin.sym} 280 520 0 0 {name=l57 lab=VREF}
C {lab_pin.sym} 1580 300 0 0 {name=l58 lab=VREF}
C {lab_pin.sym} -120 700 0 0 {name=l59 lab=PD}
C {lab_pin.sym} 180 1150 0 0 {name=l60 lab=PD}
C {lab_pin.sym} 180 -150 0 0 {name=l61 lab=PDB}
C {lab_pin.sym} 320 -150 0 0 {name=l62 lab=PDB}
C {lab_pin.sym} 400 -150 0 0 {name=l63 lab=PDB}
C {lab_pin.sym} 1020 -150 0 0 {name=l64 lab=PDB}
C {lab_pin.sym} 320 600 0 1 {name=l65 lab=SINK}
C {lab_pin.sym} 900 190 0 1 {name=l66 lab=PBIAS}
C {lab_pin.sym} 1640 20 0 1 {name=l67 lab=PTAIL}
C {lab_pin.sym} 1160 450 0 1 {name=l68 lab=PCASC}
C {lab_pin.sym} 1100 320 0 1 {name=l69 lab=PFILT}
C {lab_pin.sym} 1220 200 0 1 {name=l70 lab=MID}
C {lab_pin.sym} 1720 240 0 1 {name=l71 lab=TAIL}
C {lab_pin.sym} 1620 600 0 1 {name=l72 lab=MIRROR}
C {lab_pin.sym} 320 1040 0 1 {name=l73 lab=RAMP}
C {lab_pin.sym} 800 1040 0 1 {name=l74 lab=RAMP_N}
C {lab_pin.sym} 1000 1040 0 1 {name=l75 lab=READY}
C {lab_pin.sym} 1800 1040 0 1 {name=l76 lab=HOLD}
T {power-down: IB to VSS} -160 750 0 0 0.12 0.12 {}
T {IB diode: four 1u/8u
units at 0.5 uA} 60 750 0 0 0.12 0.12 {}
T {two units: 1 uA into
PBIAS} 260 750 0 0 0.12 0.12 {}
T {one unit: 0.5 uA into
PTAIL and PCASC} 460 750 0 0 0.12 0.12 {}
T {cascode on VREF;
0.5u/0.5u: least drain
capacitance on PBIAS} 50 500 0 0 0.12 0.12 {}
T {PBIAS diode: two
2u/4u units} 345 75 0 0 0.12 0.12 {}
T {PTAIL diode:
one unit} 545 75 0 0 0.12 0.12 {}
T {wide and short: PCASC
gives MPS and MPSC
each >200 mV} 545 275 0 0 0.12 0.12 {}
T {260 kohm, body on
VDD (n-well)} 915 245 0 0 0.12 0.12 {}
T {0.94 pF to VDD: PFILT
follows VDD; with RF a
0.5 MHz low-pass} 1015 415 0 0 0.12 0.12 {}
T {DC source, 16 units: 8
uA at IB 2 uA, 5.6 uA at
IB 1.4 uA} 1245 75 0 0 0.12 0.12 {}
T {cascode 2u/0.5u: least
VDD-side capacitance
on C1B} 1245 275 0 0 0.12 0.12 {}
T {tail, four
units: 2 uA} 1745 75 0 0 0.12 0.12 {}
T {pair 20u/1u, own
n-well on TAIL; gm 19
uS, 42 to 53 nV/rtHz
at 1 MHz} 1370 340 0 0 0.12 0.12 {}
T {as MP1; C1B
input} 1845 330 0 0 0.12 0.12 {}
T {mirror 1u/2u:
short for the
margin, long for
flicker} 1400 720 0 0 0.12 0.12 {}
T {as MN1} 1845 675 0 0 0.12 0.12 {}
T {0.3 pF: loop
crossover 8 to 11
MHz, 69 deg or
more} 1965 640 0 0 0.12 0.12 {}
T {40u/0.5u, own
n-well on C1B; gm
130 uS at 8 uA} 2260 275 0 0 0.12 0.12 {}
T {hold: X1} 1930 945 0 0 0.12 0.12 {}
T {hold: LBB} 2080 945 0 0 0.12 0.12 {}
T {hold: C1B} 2230 945 0 0 0.12 0.12 {}
T {0.5u/0.5u PBIAS
copy, about 1 uA} -30 925 0 0 0.12 0.12 {}
T {0.6 pF: release about
1 us after PBIAS is
set} 340 1140 0 0 0.12 0.12 {}
T {power-down: RAMP to VSS} 0 1170 0 0 0.12 0.12 {}
T {long: RAMP
is slow} 545 925 0 0 0.12 0.12 {}
T {HV inverters} 945 925 0 0 0.12 0.12 {}
T {power-down: PMOS bias gates to VDD} 50 -220 0 0 0.12 0.12 {}
T {khn_hpsum: the sense stage under C1. C1B, the lower plate of C1, is held at VREF by the common gate MCG, whose gate the amplifier MP1/MP2 drives.} -400 -620 0 0 0.25 0.25 {}
T {The current that C1 pushes into C1B flows through MCG into HP on top of the DC of MPS/MPSC: HP sources I_DC + i(C1). LBA/LBB: the loop break, joined in the parent.} -400 -590 0 0 0.25 0.25 {}
T {Power-down (PD high): every bias gate off, no DC path; RAMP low and HOLD high, so X1, C1B and the gate of MCG sit at VSS.} -400 -560 0 0 0.25 0.25 {}
T {After PD falls the hold stays until MPR has charged CR, i.e. until IB and VREF have set PBIAS; C1B then rises as the source of MCG follows its gate.} -400 -530 0 0 0.25 0.25 {}
T {PMOS bodies on VDD except MP1/MP2 (own n-well on TAIL) and MCG (own n-well on C1B). Junction areas are the kit defaults.} -400 -500 0 0 0.25 0.25 {}
