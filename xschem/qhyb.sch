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
C {code_shown.sym} -420 300 0 0 {name=load_param only_toplevel=false value=".param vm_load=33f"}
T {vm input node capacitance on i_p i_n q_p q_n, 31.7 to 34.4 fF at tt
from code 0 to 63 with the far port shorted. It is taken off
the i and q end caps, so that the vm load completes them.} -420 340 0 0 0.2 0.2 {}
T {p half} 0 -110 0 0 0.3 0.3 {}
C {res.sym} 0 0 0 0 {name=Rp1 value=3.61 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l12 lab=in_p}
C {lab_pin.sym} 0 30 0 0 {name=l13 lab=la_p}
T {Q = 15 at 28 GHz} -20 45 0 0 0.2 0.2 {}
C {ind.sym} 420 0 0 0 {name=Lp1 value=308p m=1}
C {lab_pin.sym} 420 -30 0 0 {name=l16 lab=la_p}
C {lab_pin.sym} 420 30 0 0 {name=l17 lab=i_p}
T {through line, 3 dB at 28 GHz} 400 45 0 0 0.2 0.2 {}
C {res.sym} 840 0 0 0 {name=Rp2 value=3.61 m=1}
C {lab_pin.sym} 840 -30 0 0 {name=l20 lab=q_p}
C {lab_pin.sym} 840 30 0 0 {name=l21 lab=lb_p}
T {Q = 15 at 28 GHz} 820 45 0 0 0.2 0.2 {}
C {ind.sym} 1260 0 0 0 {name=Lp2 value=308p m=1}
C {lab_pin.sym} 1260 -30 0 0 {name=l24 lab=lb_p}
C {lab_pin.sym} 1260 30 0 0 {name=l25 lab=iso_p}
T {coupled line, dotted at q} 1240 45 0 0 0.2 0.2 {}
C {k.sym} 1680 0 0 0 {name=Kp1 K=0.754 L1=Lp1 L2=Lp2}
T {k = 0.754 with the line caps
gives the 3 dB split.
q leads i by 90 degrees.} 1660 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 230 0 0 {name=Cp1 model=cparasitic C=11f spiceprefix=X}
C {lab_pin.sym} 0 200 0 0 {name=l30 lab=in_p}
C {lab_pin.sym} 0 260 0 0 {name=l31 lab=vss}
T {end cap, match at 28 GHz} -20 275 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 230 0 0 {name=Cp2 model=cparasitic C='35f-vm_load' spiceprefix=X}
C {lab_pin.sym} 420 200 0 0 {name=l34 lab=i_p}
C {lab_pin.sym} 420 260 0 0 {name=l35 lab=vss}
T {35 fF end cap with the vm load} 400 275 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 230 0 0 {name=Cp3 model=cparasitic C='35f-vm_load' spiceprefix=X}
C {lab_pin.sym} 840 200 0 0 {name=l38 lab=q_p}
C {lab_pin.sym} 840 260 0 0 {name=l39 lab=vss}
T {35 fF end cap with the vm load} 820 275 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 230 0 0 {name=Cp4 model=cparasitic C=11f spiceprefix=X}
C {lab_pin.sym} 1260 200 0 0 {name=l42 lab=iso_p}
C {lab_pin.sym} 1260 260 0 0 {name=l43 lab=vss}
T {end cap, match at 28 GHz} 1240 275 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 230 0 0 {name=Cp5 model=cparasitic C=93f spiceprefix=X}
C {lab_pin.sym} 1680 200 0 0 {name=l46 lab=in_p}
C {lab_pin.sym} 1680 260 0 0 {name=l47 lab=q_p}
T {line to line, sets quadrature} 1660 275 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 230 0 0 {name=Cp6 model=cparasitic C=93f spiceprefix=X}
C {lab_pin.sym} 2100 200 0 0 {name=l50 lab=i_p}
C {lab_pin.sym} 2100 260 0 0 {name=l51 lab=iso_p}
T {line to line, sets quadrature} 2080 275 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2520 230 0 0 {name=Rp3 w=8e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 200 0 0 {name=l54 lab=iso_p}
C {lab_pin.sym} 2520 260 0 0 {name=l55 lab=vss}
T {50 ohm, isolated port} 2500 275 0 0 0.2 0.2 {}
T {n half, same values as the p half} 0 410 0 0 0.3 0.3 {}
C {res.sym} 0 520 0 0 {name=Rn1 value=3.61 m=1}
C {lab_pin.sym} 0 490 0 0 {name=l59 lab=in_n}
C {lab_pin.sym} 0 550 0 0 {name=l60 lab=la_n}
C {ind.sym} 420 520 0 0 {name=Ln1 value=308p m=1}
C {lab_pin.sym} 420 490 0 0 {name=l62 lab=la_n}
C {lab_pin.sym} 420 550 0 0 {name=l63 lab=i_n}
C {res.sym} 840 520 0 0 {name=Rn2 value=3.61 m=1}
C {lab_pin.sym} 840 490 0 0 {name=l65 lab=q_n}
C {lab_pin.sym} 840 550 0 0 {name=l66 lab=lb_n}
C {ind.sym} 1260 520 0 0 {name=Ln2 value=308p m=1}
C {lab_pin.sym} 1260 490 0 0 {name=l68 lab=lb_n}
C {lab_pin.sym} 1260 550 0 0 {name=l69 lab=iso_n}
C {k.sym} 1680 520 0 0 {name=Kn1 K=0.754 L1=Ln1 L2=Ln2}
C {sg13g2_pr/cap_cpara.sym} 0 750 0 0 {name=Cn1 model=cparasitic C=11f spiceprefix=X}
C {lab_pin.sym} 0 720 0 0 {name=l72 lab=in_n}
C {lab_pin.sym} 0 780 0 0 {name=l73 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 750 0 0 {name=Cn2 model=cparasitic C='35f-vm_load' spiceprefix=X}
C {lab_pin.sym} 420 720 0 0 {name=l75 lab=i_n}
C {lab_pin.sym} 420 780 0 0 {name=l76 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 750 0 0 {name=Cn3 model=cparasitic C='35f-vm_load' spiceprefix=X}
C {lab_pin.sym} 840 720 0 0 {name=l78 lab=q_n}
C {lab_pin.sym} 840 780 0 0 {name=l79 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1260 750 0 0 {name=Cn4 model=cparasitic C=11f spiceprefix=X}
C {lab_pin.sym} 1260 720 0 0 {name=l81 lab=iso_n}
C {lab_pin.sym} 1260 780 0 0 {name=l82 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 750 0 0 {name=Cn5 model=cparasitic C=93f spiceprefix=X}
C {lab_pin.sym} 1680 720 0 0 {name=l84 lab=in_n}
C {lab_pin.sym} 1680 780 0 0 {name=l85 lab=q_n}
C {sg13g2_pr/cap_cpara.sym} 2100 750 0 0 {name=Cn6 model=cparasitic C=93f spiceprefix=X}
C {lab_pin.sym} 2100 720 0 0 {name=l87 lab=i_n}
C {lab_pin.sym} 2100 780 0 0 {name=l88 lab=iso_n}
C {sg13g2_pr/rppd.sym} 2520 750 0 0 {name=Rn3 w=8e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 720 0 0 {name=l90 lab=iso_n}
C {lab_pin.sym} 2520 780 0 0 {name=l91 lab=vss}
