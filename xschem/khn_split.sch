v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}

C {iopin.sym} -600 -800 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -780 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -760 0 0 {name=p3 lab=IN}
C {opin.sym} -600 -740 0 0 {name=p4 lab=OUT1}
C {opin.sym} -600 -720 0 0 {name=p5 lab=OUT2}
C {ipin.sym} -600 -700 0 0 {name=p6 lab=IB}
C {ipin.sym} -600 -680 0 0 {name=p7 lab=PD}
C {ipin.sym} -600 -660 0 0 {name=p8 lab=PDB}
C {opin.sym} -600 -640 0 0 {name=p9 lab=LBA}
C {ipin.sym} -600 -620 0 0 {name=p10 lab=LBB}
T {khn_split} -600 -880 0 0 0.3 0.3 {}
T {khn_split: regulated common-gate input current splitter (see the khn_biquad architecture, section 2).} -600 -906 0 0 0.2 0.2 {}
T {Isig into IN; OUT1 and OUT2 each deliver -Isig with no DC of their own. The loop runs LBA -> LBB (joined in the parent).} -600 -892 0 0 0.2 0.2 {}
T {a1/a2 array: one row D A B B A A B B A D of PMOS units 1.4u/20u, each unit its own instance (own mismatch draw).} -600 -878 0 0 0.2 0.2 {}
T {Power-down: PD high, PDB low; every bias gate is pulled off and no DC path is left.} -600 -864 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -560 0 0 {name=MNB l=8u w=8u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -590 0 1 {name=l1 lab=IB}
C {lab_pin.sym} -180 -530 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} -220 -560 0 0 {name=l3 lab=IB}
C {lab_pin.sym} -180 -560 0 1 {name=l4 lab=VSS}
T {MNB: IB diode, 2 uA; 8u/8u unit, gm/ID about 14, so the sinks saturate at 0.2 V} -260 -500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 -560 0 0 {name=MNS l=8u w=8u ng=1 m=7 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -590 0 1 {name=l5 lab=IN}
C {lab_pin.sym} 240 -530 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 200 -560 0 0 {name=l7 lab=IB}
C {lab_pin.sym} 240 -560 0 1 {name=l8 lab=VSS}
T {MNS: input bias sink, 7 units (about 3.5 uA) at Vds = V(IN) = 0.2 V} 160 -500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -560 0 0 {name=MNCG l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -590 0 1 {name=l9 lab=PG}
C {lab_pin.sym} 660 -530 0 1 {name=l10 lab=IN}
C {lab_pin.sym} 620 -560 0 0 {name=l11 lab=LBB}
C {lab_pin.sym} 660 -560 0 1 {name=l12 lab=VSS}
T {MNCG: common gate, wide and short: gm about 53 uS keeps Rin low and the IN pole near 4 MHz} 580 -500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 -560 0 0 {name=MP1 l=20u w=1.4u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -530 0 1 {name=l13 lab=P1}
C {lab_pin.sym} 1080 -590 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 1040 -560 0 0 {name=l15 lab=PG}
C {lab_pin.sym} 1080 -560 0 1 {name=l16 lab=VDD}
T {MP1: mirror input, same unit as the copies; m=4 is fine: its error is common to a1 and a2} 1000 -500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 -560 0 0 {name=MP1C l=2u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 -530 0 1 {name=l17 lab=PG}
C {lab_pin.sym} 1500 -590 0 1 {name=l18 lab=P1}
C {lab_pin.sym} 1460 -560 0 0 {name=l19 lab=VCP}
C {lab_pin.sym} 1500 -560 0 1 {name=l20 lab=VDD}
T {MP1C: wide-swing cascode of the input; the diode is closed from its drain} 1420 -500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -560 0 0 {name=MD1 l=20u w=1.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -530 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1920 -590 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 1880 -560 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 1920 -560 0 1 {name=l24 lab=VDD}
T {MD1: dummy unit, west end of the array D ABBAABBA D} 1840 -500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -300 0 0 {name=MA1 l=20u w=1.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -270 0 1 {name=l25 lab=PA}
C {lab_pin.sym} -180 -330 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} -220 -300 0 0 {name=l27 lab=PG}
C {lab_pin.sym} -180 -300 0 1 {name=l28 lab=VDD}
T {MA1: a1 unit 1 (A): units 1.4u/20u at gm/ID 2; 4 per copy, 112 um2, sigma(a2-a1) about 0.13 %} -260 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -300 0 0 {name=MB1 l=20u w=1.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 -270 0 1 {name=l29 lab=PB2}
C {lab_pin.sym} 240 -330 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 200 -300 0 0 {name=l31 lab=PG}
C {lab_pin.sym} 240 -300 0 1 {name=l32 lab=VDD}
T {MB1: a2 unit 1 (B)} 160 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -300 0 0 {name=MB2 l=20u w=1.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -270 0 1 {name=l33 lab=PB2}
C {lab_pin.sym} 660 -330 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 620 -300 0 0 {name=l35 lab=PG}
C {lab_pin.sym} 660 -300 0 1 {name=l36 lab=VDD}
T {MB2: a2 unit 2 (B)} 580 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 -300 0 0 {name=MA2 l=20u w=1.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -270 0 1 {name=l37 lab=PA}
C {lab_pin.sym} 1080 -330 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 1040 -300 0 0 {name=l39 lab=PG}
C {lab_pin.sym} 1080 -300 0 1 {name=l40 lab=VDD}
T {MA2: a1 unit 2 (A)} 1000 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 -300 0 0 {name=MA3 l=20u w=1.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 -270 0 1 {name=l41 lab=PA}
C {lab_pin.sym} 1500 -330 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 1460 -300 0 0 {name=l43 lab=PG}
C {lab_pin.sym} 1500 -300 0 1 {name=l44 lab=VDD}
T {MA3: a1 unit 3 (A)} 1420 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -300 0 0 {name=MB3 l=20u w=1.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -270 0 1 {name=l45 lab=PB2}
C {lab_pin.sym} 1920 -330 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 1880 -300 0 0 {name=l47 lab=PG}
C {lab_pin.sym} 1920 -300 0 1 {name=l48 lab=VDD}
T {MB3: a2 unit 3 (B)} 1840 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -40 0 0 {name=MB4 l=20u w=1.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -10 0 1 {name=l49 lab=PB2}
C {lab_pin.sym} -180 -70 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} -220 -40 0 0 {name=l51 lab=PG}
C {lab_pin.sym} -180 -40 0 1 {name=l52 lab=VDD}
T {MB4: a2 unit 4 (B)} -260 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -40 0 0 {name=MA4 l=20u w=1.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 -10 0 1 {name=l53 lab=PA}
C {lab_pin.sym} 240 -70 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 200 -40 0 0 {name=l55 lab=PG}
C {lab_pin.sym} 240 -40 0 1 {name=l56 lab=VDD}
T {MA4: a1 unit 4 (A)} 160 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -40 0 0 {name=MD2 l=20u w=1.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -10 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 660 -70 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 620 -40 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 660 -40 0 1 {name=l60 lab=VDD}
T {MD2: dummy unit, east end of the array} 580 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 -40 0 0 {name=MAC l=2u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -10 0 1 {name=l61 lab=OUT1}
C {lab_pin.sym} 1080 -70 0 1 {name=l62 lab=PA}
C {lab_pin.sym} 1040 -40 0 0 {name=l63 lab=VCP}
C {lab_pin.sym} 1080 -40 0 1 {name=l64 lab=VDD}
T {MAC: a1 cascode, as MP1C: Rout above 1 Gohm} 1000 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 -40 0 0 {name=MBC l=2u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 -10 0 1 {name=l65 lab=OUT2}
C {lab_pin.sym} 1500 -70 0 1 {name=l66 lab=PB2}
C {lab_pin.sym} 1460 -40 0 0 {name=l67 lab=VCP}
C {lab_pin.sym} 1500 -40 0 1 {name=l68 lab=VDD}
T {MBC: a2 cascode, as MP1C} 1420 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -40 0 0 {name=MVC l=80u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -10 0 1 {name=l69 lab=VCP}
C {lab_pin.sym} 1920 -70 0 1 {name=l70 lab=VDD}
C {lab_pin.sym} 1880 -40 0 0 {name=l71 lab=VCP}
C {lab_pin.sym} 1920 -40 0 1 {name=l72 lab=VDD}
T {MVC: VCP diode: about 0.7 V across each mirror unit (Vdsat 0.6 V)} 1840 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 220 0 0 {name=MNVC l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 190 0 1 {name=l73 lab=VCP}
C {lab_pin.sym} -180 250 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} -220 220 0 0 {name=l75 lab=IB}
C {lab_pin.sym} -180 220 0 1 {name=l76 lab=VSS}
T {MNVC: VCP bias, half unit: about 0.25 uA} -260 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 220 0 0 {name=MO1 l=8u w=8u ng=1 m=7 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 190 0 1 {name=l77 lab=N1}
C {lab_pin.sym} 240 250 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 200 220 0 0 {name=l79 lab=IB}
C {lab_pin.sym} 240 220 0 1 {name=l80 lab=VSS}
T {MO1: OUT1 sink, as MNS: removes the DC of copy a1} 160 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 220 0 0 {name=MO1C l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 190 0 1 {name=l81 lab=OUT1}
C {lab_pin.sym} 660 250 0 1 {name=l82 lab=N1}
C {lab_pin.sym} 620 220 0 0 {name=l83 lab=VCN}
C {lab_pin.sym} 660 220 0 1 {name=l84 lab=VSS}
T {MO1C: OUT1 sink cascode; VCN puts N1 at about V(IN), so MO1 matches MNS} 580 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 220 0 0 {name=MO2 l=8u w=8u ng=1 m=7 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 190 0 1 {name=l85 lab=N2}
C {lab_pin.sym} 1080 250 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 1040 220 0 0 {name=l87 lab=IB}
C {lab_pin.sym} 1080 220 0 1 {name=l88 lab=VSS}
T {MO2: OUT2 sink, as MNS} 1000 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 220 0 0 {name=MO2C l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 190 0 1 {name=l89 lab=OUT2}
C {lab_pin.sym} 1500 250 0 1 {name=l90 lab=N2}
C {lab_pin.sym} 1460 220 0 0 {name=l91 lab=VCN}
C {lab_pin.sym} 1500 220 0 1 {name=l92 lab=VSS}
T {MO2C: OUT2 sink cascode} 1420 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 220 0 0 {name=MVN l=40u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 190 0 1 {name=l93 lab=VCN}
C {lab_pin.sym} 1920 250 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 1880 220 0 0 {name=l95 lab=VCN}
C {lab_pin.sym} 1920 220 0 1 {name=l96 lab=VSS}
T {MVN: VCN diode: 0.2 V above the cascodes' Vgs at 0.25 uA} 1840 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 480 0 0 {name=MPVN l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 510 0 1 {name=l97 lab=VCN}
C {lab_pin.sym} -180 450 0 1 {name=l98 lab=VDD}
C {lab_pin.sym} -220 480 0 0 {name=l99 lab=PB}
C {lab_pin.sym} -180 480 0 1 {name=l100 lab=VDD}
T {MPVN: VCN bias, about 0.25 uA} -260 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 480 0 0 {name=MNPB l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 450 0 1 {name=l101 lab=PB}
C {lab_pin.sym} 240 510 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 200 480 0 0 {name=l103 lab=IB}
C {lab_pin.sym} 240 480 0 1 {name=l104 lab=VSS}
T {MNPB: PB branch, about 0.25 uA} 160 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 480 0 0 {name=MPPB l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 510 0 1 {name=l105 lab=PB}
C {lab_pin.sym} 660 450 0 1 {name=l106 lab=VDD}
C {lab_pin.sym} 620 480 0 0 {name=l107 lab=PB}
C {lab_pin.sym} 660 480 0 1 {name=l108 lab=VDD}
T {MPPB: PB diode for the amplifier's PMOS loads} 580 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 480 0 0 {name=MPLSB l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 510 0 1 {name=l109 lab=LS}
C {lab_pin.sym} 1080 450 0 1 {name=l110 lab=VDD}
C {lab_pin.sym} 1040 480 0 0 {name=l111 lab=PB}
C {lab_pin.sym} 1080 480 0 1 {name=l112 lab=VDD}
T {MPLSB: level-shift bias, about 0.25 uA} 1000 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 480 0 0 {name=MPLS l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 510 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 1500 450 0 1 {name=l114 lab=LS}
C {lab_pin.sym} 1460 480 0 0 {name=l115 lab=IN}
C {lab_pin.sym} 1500 480 0 1 {name=l116 lab=VDD}
T {MPLS: PMOS level shift: LS = V(IN) + about 1.25 V (body on VDD)} 1420 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 480 0 0 {name=MPAB l=10u w=2u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 510 0 1 {name=l117 lab=LBA}
C {lab_pin.sym} 1920 450 0 1 {name=l118 lab=VDD}
C {lab_pin.sym} 1880 480 0 0 {name=l119 lab=PB}
C {lab_pin.sym} 1920 480 0 1 {name=l120 lab=VDD}
T {MPAB: gain-stage load, about 0.5 uA} 1840 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 740 0 0 {name=MNA l=32u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 710 0 1 {name=l121 lab=LBA}
C {lab_pin.sym} -180 770 0 1 {name=l122 lab=VSS}
C {lab_pin.sym} -220 740 0 0 {name=l123 lab=LS}
C {lab_pin.sym} -180 740 0 1 {name=l124 lab=VSS}
T {MNA: gain stage; its Vgs (1.45 V, strong inversion) less the level shift sets V(IN) = 0.2 V; it tracks temperature and process, not the bias current; small area keeps the LS pole high} -260 800 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 220 740 0 0 {name=CL model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 220 710 0 0 {name=l125 lab=LBA}
C {lab_pin.sym} 220 770 0 0 {name=l126 lab=VSS}
T {CL: dominant pole of the regulation loop (with the gate of MNCG)} 160 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 740 0 0 {name=MSN1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 710 0 1 {name=l127 lab=IB}
C {lab_pin.sym} 660 770 0 1 {name=l128 lab=VSS}
C {lab_pin.sym} 620 740 0 0 {name=l129 lab=PD}
C {lab_pin.sym} 660 740 0 1 {name=l130 lab=VSS}
T {MSN1: power-down: all NMOS bias gates to VSS} 580 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 740 0 0 {name=MSN2 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 710 0 1 {name=l131 lab=LBA}
C {lab_pin.sym} 1080 770 0 1 {name=l132 lab=VSS}
C {lab_pin.sym} 1040 740 0 0 {name=l133 lab=PD}
C {lab_pin.sym} 1080 740 0 1 {name=l134 lab=VSS}
T {MSN2: power-down: common gate off} 1000 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 740 0 0 {name=MSP1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 770 0 1 {name=l135 lab=PB}
C {lab_pin.sym} 1500 710 0 1 {name=l136 lab=VDD}
C {lab_pin.sym} 1460 740 0 0 {name=l137 lab=PDB}
C {lab_pin.sym} 1500 740 0 1 {name=l138 lab=VDD}
T {MSP1: power-down: PMOS loads off} 1420 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 740 0 0 {name=MSP2 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 770 0 1 {name=l139 lab=PG}
C {lab_pin.sym} 1920 710 0 1 {name=l140 lab=VDD}
C {lab_pin.sym} 1880 740 0 0 {name=l141 lab=PDB}
C {lab_pin.sym} 1920 740 0 1 {name=l142 lab=VDD}
T {MSP2: power-down: mirror off} 1840 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 1000 0 0 {name=MSP3 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 1030 0 1 {name=l143 lab=VCP}
C {lab_pin.sym} -180 970 0 1 {name=l144 lab=VDD}
C {lab_pin.sym} -220 1000 0 0 {name=l145 lab=PDB}
C {lab_pin.sym} -180 1000 0 1 {name=l146 lab=VDD}
T {MSP3: power-down: cascode bias to VDD} -260 1060 0 0 0.15 0.15 {}
