v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Quadrature hybrid, lumped model} -400 -260 0 0 0.5 0.5 {}
C {iopin.sym} -400 -60 0 0 {name=p_in_p lab=in_p}
C {iopin.sym} -400 -20 0 0 {name=p_in_n lab=in_n}
C {iopin.sym} -400 20 0 0 {name=p_i_p lab=i_p}
C {iopin.sym} -400 60 0 0 {name=p_i_n lab=i_n}
C {iopin.sym} -400 100 0 0 {name=p_q_p lab=q_p}
C {iopin.sym} -400 140 0 0 {name=p_q_n lab=q_n}
C {iopin.sym} -400 180 0 0 {name=p_vss lab=vss}
T {No end capacitor is drawn at i and q. The input section (imatch) and the vm
node follow them. The lines, end capacitors and section were fitted together
over 26 to 32 GHz to the vm's full-scale port, 50.8 ohm beside 53.4 fF a side at
tt (make refit), for the least drift of the i to q ratio across the band.} -420 340 0 0 0.2 0.2 {}
T {p half} 0 -110 0 0 0.3 0.3 {}
C {res.sym} 0 0 0 0 {name=Rp1 value=3.94 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l12 lab=in_p}
C {lab_pin.sym} 0 30 0 0 {name=l13 lab=la_p}
T {Q = 15 at 28 GHz} -20 45 0 0 0.2 0.2 {}
C {ind.sym} 420 0 0 0 {name=Lp1 value=335.6p m=1}
C {lab_pin.sym} 420 -30 0 0 {name=l16 lab=la_p}
C {lab_pin.sym} 420 30 0 0 {name=l17 lab=i_p}
T {through line, 3 dB at 28 GHz} 400 45 0 0 0.2 0.2 {}
C {res.sym} 840 0 0 0 {name=Rp2 value=3.94 m=1}
C {lab_pin.sym} 840 -30 0 0 {name=l20 lab=q_p}
C {lab_pin.sym} 840 30 0 0 {name=l21 lab=lb_p}
T {Q = 15 at 28 GHz} 820 45 0 0 0.2 0.2 {}
C {ind.sym} 1260 0 0 0 {name=Lp2 value=335.6p m=1}
C {lab_pin.sym} 1260 -30 0 0 {name=l24 lab=lb_p}
C {lab_pin.sym} 1260 30 0 0 {name=l25 lab=iso_p}
T {coupled line, dotted at q} 1240 45 0 0 0.2 0.2 {}
C {k.sym} 1680 0 0 0 {name=Kp1 K=0.710 L1=Lp1 L2=Lp2}
T {k = 0.710 with the line caps
gives the 3 dB split.
q leads i by 90 degrees.} 1660 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 230 0 0 {name=Cp1 model=cparasitic C=36.9f spiceprefix=X}
C {lab_pin.sym} 0 200 0 0 {name=l30 lab=in_p}
C {lab_pin.sym} 0 260 0 0 {name=l31 lab=vss}
T {end cap, match at 28 GHz} -20 275 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 230 0 0 {name=Cp4 model=cparasitic C=36.9f spiceprefix=X}
C {lab_pin.sym} 1260 200 0 0 {name=l42 lab=iso_p}
C {lab_pin.sym} 1260 260 0 0 {name=l43 lab=vss}
T {end cap, match at 28 GHz} 1240 275 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 230 0 0 {name=Cp5 model=cparasitic C=99.0f spiceprefix=X}
C {lab_pin.sym} 1680 200 0 0 {name=l46 lab=in_p}
C {lab_pin.sym} 1680 260 0 0 {name=l47 lab=q_p}
T {line to line, sets quadrature} 1660 275 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 230 0 0 {name=Cp6 model=cparasitic C=99.0f spiceprefix=X}
C {lab_pin.sym} 2100 200 0 0 {name=l50 lab=i_p}
C {lab_pin.sym} 2100 260 0 0 {name=l51 lab=iso_p}
T {line to line, sets quadrature} 2080 275 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2520 230 0 0 {name=Rp3 w=8e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 200 0 0 {name=l54 lab=iso_p}
C {lab_pin.sym} 2520 260 0 0 {name=l55 lab=vss}
T {50 ohm, isolated port} 2500 275 0 0 0.2 0.2 {}
T {n half, same values as the p half} 0 410 0 0 0.3 0.3 {}
C {res.sym} 0 520 0 0 {name=Rn1 value=3.94 m=1}
C {lab_pin.sym} 0 490 0 0 {name=l59 lab=in_n}
C {lab_pin.sym} 0 550 0 0 {name=l60 lab=la_n}
C {ind.sym} 420 520 0 0 {name=Ln1 value=335.6p m=1}
C {lab_pin.sym} 420 490 0 0 {name=l62 lab=la_n}
C {lab_pin.sym} 420 550 0 0 {name=l63 lab=i_n}
C {res.sym} 840 520 0 0 {name=Rn2 value=3.94 m=1}
C {lab_pin.sym} 840 490 0 0 {name=l65 lab=q_n}
C {lab_pin.sym} 840 550 0 0 {name=l66 lab=lb_n}
C {ind.sym} 1260 520 0 0 {name=Ln2 value=335.6p m=1}
C {lab_pin.sym} 1260 490 0 0 {name=l68 lab=lb_n}
C {lab_pin.sym} 1260 550 0 0 {name=l69 lab=iso_n}
C {k.sym} 1680 520 0 0 {name=Kn1 K=0.710 L1=Ln1 L2=Ln2}
C {sg13g2_pr/cap_cpara.sym} 0 750 0 0 {name=Cn1 model=cparasitic C=36.9f spiceprefix=X}
C {lab_pin.sym} 0 720 0 0 {name=l72 lab=in_n}
C {lab_pin.sym} 0 780 0 0 {name=l73 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1260 750 0 0 {name=Cn4 model=cparasitic C=36.9f spiceprefix=X}
C {lab_pin.sym} 1260 720 0 0 {name=l81 lab=iso_n}
C {lab_pin.sym} 1260 780 0 0 {name=l82 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 750 0 0 {name=Cn5 model=cparasitic C=99.0f spiceprefix=X}
C {lab_pin.sym} 1680 720 0 0 {name=l84 lab=in_n}
C {lab_pin.sym} 1680 780 0 0 {name=l85 lab=q_n}
C {sg13g2_pr/cap_cpara.sym} 2100 750 0 0 {name=Cn6 model=cparasitic C=99.0f spiceprefix=X}
C {lab_pin.sym} 2100 720 0 0 {name=l87 lab=i_n}
C {lab_pin.sym} 2100 780 0 0 {name=l88 lab=iso_n}
C {sg13g2_pr/rppd.sym} 2520 750 0 0 {name=Rn3 w=8e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 720 0 0 {name=l90 lab=iso_n}
C {lab_pin.sym} 2520 780 0 0 {name=l91 lab=vss}
