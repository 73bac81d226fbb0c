v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input matching section, lumped model} -400 -260 0 0 0.5 0.5 {}
C {iopin.sym} -400 -60 0 0 {name=p_hyb_p lab=hyb_p}
C {iopin.sym} -400 -20 0 0 {name=p_hyb_n lab=hyb_n}
C {iopin.sym} -400 20 0 0 {name=p_vm_p lab=vm_p}
C {iopin.sym} -400 60 0 0 {name=p_vm_n lab=vm_n}
C {iopin.sym} -400 100 0 0 {name=p_vss lab=vss}
T {L section from the hybrid port to the vm at its node level of about 50 ohm.
Its shunt arm is the vm node (53.4 fF beside 50.8 ohm a side at full scale, tt).
The series arm keeps the 60 pH of the line that joins the two blocks, the least
that the fit with the hybrid (make refit) allows over 26 to 32 GHz.} -420 340 0 0 0.2 0.2 {}
T {p half} 0 -110 0 0 0.3 0.3 {}
C {res.sym} 420 0 0 0 {name=Rp1 value=0.70 m=1}
C {lab_pin.sym} 420 -30 0 0 {name=l1 lab=hyb_p}
C {lab_pin.sym} 420 30 0 0 {name=l2 lab=m_p}
T {Q = 15 at 28 GHz} 400 45 0 0 0.2 0.2 {}
C {ind.sym} 840 0 0 0 {name=Lp1 value=60.0p m=1}
C {lab_pin.sym} 840 -30 0 0 {name=l3 lab=m_p}
C {lab_pin.sym} 840 30 0 0 {name=l4 lab=vm_p}
T {series arm} 820 45 0 0 0.2 0.2 {}
T {n half, same values as the p half} 0 410 0 0 0.3 0.3 {}
C {res.sym} 420 520 0 0 {name=Rn1 value=0.70 m=1}
C {lab_pin.sym} 420 490 0 0 {name=l5 lab=hyb_n}
C {lab_pin.sym} 420 550 0 0 {name=l6 lab=m_n}
C {ind.sym} 840 520 0 0 {name=Ln1 value=60.0p m=1}
C {lab_pin.sym} 840 490 0 0 {name=l7 lab=m_n}
C {lab_pin.sym} 840 550 0 0 {name=l8 lab=vm_n}
