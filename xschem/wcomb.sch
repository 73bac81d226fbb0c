v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Wilkinson combiner, lumped model} -400 -260 0 0 0.5 0.5 {}
C {iopin.sym} -400 -60 0 0 {name=p_a_p lab=a_p}
C {iopin.sym} -400 -20 0 0 {name=p_a_n lab=a_n}
C {iopin.sym} -400 20 0 0 {name=p_b_p lab=b_p}
C {iopin.sym} -400 60 0 0 {name=p_b_n lab=b_n}
C {iopin.sym} -400 100 0 0 {name=p_out_p lab=out_p}
C {iopin.sym} -400 140 0 0 {name=p_out_n lab=out_n}
C {iopin.sym} -400 180 0 0 {name=p_vss lab=vss}
T {No end capacitor is drawn at a and b. The output section (omatch) and the vm
node follow them. The arms and out end were fitted together with the section
over 26 to 32 GHz to the vm's full-scale port, 49.9 ohm beside 77.2 fF a side at
tt (make refit), for match at every port, isolation and loss.} -420 340 0 0 0.2 0.2 {}
T {p half} 0 -110 0 0 0.3 0.3 {}
C {res.sym} 0 0 0 0 {name=Rp1 value=3.78 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l12 lab=a_p}
C {lab_pin.sym} 0 30 0 0 {name=l13 lab=ma_p}
T {Q = 15 at 28 GHz} -20 45 0 0 0.2 0.2 {}
C {ind.sym} 420 0 0 0 {name=Lp1 value=322.0p m=1}
C {lab_pin.sym} 420 -30 0 0 {name=l16 lab=ma_p}
C {lab_pin.sym} 420 30 0 0 {name=l17 lab=out_p}
T {quarter-wave arm, 70 ohm} 400 45 0 0 0.2 0.2 {}
C {res.sym} 840 0 0 0 {name=Rp2 value=3.78 m=1}
C {lab_pin.sym} 840 -30 0 0 {name=l20 lab=b_p}
C {lab_pin.sym} 840 30 0 0 {name=l21 lab=mb_p}
T {Q = 15 at 28 GHz} 820 45 0 0 0.2 0.2 {}
C {ind.sym} 1260 0 0 0 {name=Lp2 value=322.0p m=1}
C {lab_pin.sym} 1260 -30 0 0 {name=l24 lab=mb_p}
C {lab_pin.sym} 1260 30 0 0 {name=l25 lab=out_p}
T {quarter-wave arm, 70 ohm} 1240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 230 0 0 {name=Cp2 model=cparasitic C=72.40f spiceprefix=X}
C {lab_pin.sym} 420 200 0 0 {name=l32 lab=out_p}
C {lab_pin.sym} 420 260 0 0 {name=l33 lab=vss}
T {out end, refitted with the arms} 400 275 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 230 0 0 {name=Cp4 model=cparasitic C=72.40f spiceprefix=X}
C {lab_pin.sym} 1260 200 0 0 {name=l40 lab=out_p}
C {lab_pin.sym} 1260 260 0 0 {name=l41 lab=vss}
T {out end, refitted with the arms} 1240 275 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 230 0 0 {name=Rp3 w=4e-6 l=1.35e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 200 0 0 {name=l44 lab=a_p}
C {lab_pin.sym} 1680 260 0 0 {name=l45 lab=b_p}
T {105 ohm isolation, a to b} 1660 275 0 0 0.2 0.2 {}
T {n half, same values as the p half} 0 410 0 0 0.3 0.3 {}
C {res.sym} 0 520 0 0 {name=Rn1 value=3.78 m=1}
C {lab_pin.sym} 0 490 0 0 {name=l49 lab=a_n}
C {lab_pin.sym} 0 550 0 0 {name=l50 lab=ma_n}
C {ind.sym} 420 520 0 0 {name=Ln1 value=322.0p m=1}
C {lab_pin.sym} 420 490 0 0 {name=l52 lab=ma_n}
C {lab_pin.sym} 420 550 0 0 {name=l53 lab=out_n}
C {res.sym} 840 520 0 0 {name=Rn2 value=3.78 m=1}
C {lab_pin.sym} 840 490 0 0 {name=l55 lab=b_n}
C {lab_pin.sym} 840 550 0 0 {name=l56 lab=mb_n}
C {ind.sym} 1260 520 0 0 {name=Ln2 value=322.0p m=1}
C {lab_pin.sym} 1260 490 0 0 {name=l58 lab=mb_n}
C {lab_pin.sym} 1260 550 0 0 {name=l59 lab=out_n}
C {sg13g2_pr/cap_cpara.sym} 420 750 0 0 {name=Cn2 model=cparasitic C=72.40f spiceprefix=X}
C {lab_pin.sym} 420 720 0 0 {name=l64 lab=out_n}
C {lab_pin.sym} 420 780 0 0 {name=l65 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1260 750 0 0 {name=Cn4 model=cparasitic C=72.40f spiceprefix=X}
C {lab_pin.sym} 1260 720 0 0 {name=l70 lab=out_n}
C {lab_pin.sym} 1260 780 0 0 {name=l71 lab=vss}
C {sg13g2_pr/rppd.sym} 1680 750 0 0 {name=Rn3 w=4e-6 l=1.35e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 720 0 0 {name=l73 lab=a_n}
C {lab_pin.sym} 1680 780 0 0 {name=l74 lab=b_n}
