v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {integrator1} -400 -500 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=inn}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=v1p}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=v1n}
C {opin.sym} -400 -280 0 0 {name=p7 lab=cmo1}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=cmi1}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=pb_tail}
C {ipin.sym} -400 -220 0 0 {name=p10 lab=pb_cas}
C {ipin.sym} -400 -200 0 0 {name=p11 lab=pb_cmfb}
C {ipin.sym} -400 -180 0 0 {name=p12 lab=vcm1}
C {ipin.sym} -400 -160 0 0 {name=p13 lab=bias_en}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1850 0 0 {name=MS1A W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1820 0 0 {name=l1 sig_type=std_logic lab=cs1}
C {lab_pin.sym} 20 1880 0 0 {name=l2 sig_type=std_logic lab=cmfbm}
C {lab_pin.sym} -20 1850 0 1 {name=l3 sig_type=std_logic lab=v1p}
C {lab_pin.sym} 20 1850 0 0 {name=l4 sig_type=std_logic lab=vdda}
T {long L lifts the source so cmo1 keeps 0.2 V under it} 60 1830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 350 1850 0 0 {name=MS1B W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 370 1820 0 0 {name=l5 sig_type=std_logic lab=cs1}
C {lab_pin.sym} 370 1880 0 0 {name=l6 sig_type=std_logic lab=cmo1}
C {lab_pin.sym} 330 1850 0 1 {name=l7 sig_type=std_logic lab=vcm1}
C {lab_pin.sym} 370 1850 0 0 {name=l8 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1850 0 0 {name=MS2A W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 1820 0 0 {name=l9 sig_type=std_logic lab=cs2}
C {lab_pin.sym} 720 1880 0 0 {name=l10 sig_type=std_logic lab=cmfbm}
C {lab_pin.sym} 680 1850 0 1 {name=l11 sig_type=std_logic lab=v1n}
C {lab_pin.sym} 720 1850 0 0 {name=l12 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1050 1850 0 0 {name=MS2B W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1070 1820 0 0 {name=l13 sig_type=std_logic lab=cs2}
C {lab_pin.sym} 1070 1880 0 0 {name=l14 sig_type=std_logic lab=cmo1}
C {lab_pin.sym} 1030 1850 0 1 {name=l15 sig_type=std_logic lab=vcm1}
C {lab_pin.sym} 1070 1850 0 0 {name=l16 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 2150 0 0 {name=MM1 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2120 0 0 {name=l17 sig_type=std_logic lab=cmfbm}
C {lab_pin.sym} 20 2180 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 2150 0 1 {name=l19 sig_type=std_logic lab=cmfbm}
C {lab_pin.sym} 20 2150 0 0 {name=l20 sig_type=std_logic lab=vss}
T {mirror, 0.5 uA} 60 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 2150 0 0 {name=MM2 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 2120 0 0 {name=l21 sig_type=std_logic lab=cmo1}
C {lab_pin.sym} 720 2180 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 2150 0 1 {name=l23 sig_type=std_logic lab=cmfbm}
C {lab_pin.sym} 720 2150 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2450 0 0 {name=MPI W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2420 0 0 {name=l25 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 2480 0 0 {name=l26 sig_type=std_logic lab=en_b}
C {lab_pin.sym} -20 2450 0 1 {name=l27 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 20 2450 0 0 {name=l28 sig_type=std_logic lab=vdda}
T {inverter on vdda, long L} 60 2430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 350 2450 0 0 {name=MNI W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 370 2420 0 0 {name=l29 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 370 2480 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 330 2450 0 1 {name=l31 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 370 2450 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 2450 0 0 {name=MPD W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 2420 0 0 {name=l33 sig_type=std_logic lab=cmi1}
C {lab_pin.sym} 720 2480 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 2450 0 1 {name=l35 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 720 2450 0 0 {name=l36 sig_type=std_logic lab=vss}
T {holds the loads off in power-down} 760 2430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 500 0 0 {name=MPA W=175 L=1 nf=35 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l47 sig_type=std_logic lab=sa}
C {lab_pin.sym} 20 530 0 0 {name=l48 sig_type=std_logic lab=da}
C {lab_pin.sym} -20 500 0 1 {name=l49 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 500 0 0 {name=l50 sig_type=std_logic lab=vdda}
T {weak inversion at 2.5 uA; L=1 halves the droop that DIBL adds at 0.5} 60 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 500 0 0 {name=MPB W=175 L=1 nf=35 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 470 0 0 {name=l51 sig_type=std_logic lab=sb}
C {lab_pin.sym} 720 530 0 0 {name=l52 sig_type=std_logic lab=db}
C {lab_pin.sym} 680 500 0 1 {name=l53 sig_type=std_logic lab=inn}
C {lab_pin.sym} 720 500 0 0 {name=l54 sig_type=std_logic lab=vdda}
T {matches MPA} 760 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 500 0 0 {name=RDEG W=0.35 L=195.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 470 0 0 {name=l55 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1400 530 0 0 {name=l56 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1380 500 0 1 {name=l57 sig_type=std_logic lab=vdda}
T {195 kOhm, R*I = 0.49 V; its ratio to RAUX sets the gm balance} 1440 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=MCA W=275 L=0.7 nf=55 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l58 sig_type=std_logic lab=da}
C {lab_pin.sym} 20 830 0 0 {name=l59 sig_type=std_logic lab=v1n}
C {lab_pin.sym} -20 800 0 1 {name=l60 sig_type=std_logic lab=pb_cas}
C {lab_pin.sym} 20 800 0 0 {name=l61 sig_type=std_logic lab=vdda}
T {L=0.7 splits the room between pair and cascode at ff_hot} 60 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 800 0 0 {name=MCB W=275 L=0.7 nf=55 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 770 0 0 {name=l62 sig_type=std_logic lab=db}
C {lab_pin.sym} 720 830 0 0 {name=l63 sig_type=std_logic lab=v1p}
C {lab_pin.sym} 680 800 0 1 {name=l64 sig_type=std_logic lab=pb_cas}
C {lab_pin.sym} 720 800 0 0 {name=l65 sig_type=std_logic lab=vdda}
T {matches MCA; inp drives v1n} 760 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1400 0 0 {name=MTA1U W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -1430 0 0 {name=l66 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 -1370 0 0 {name=l67 sig_type=std_logic lab=mta1}
C {lab_pin.sym} -20 -1400 0 1 {name=l68 sig_type=std_logic lab=pb_tail}
C {lab_pin.sym} 20 -1400 0 0 {name=l69 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1250 0 0 {name=MTA1V W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -1280 0 0 {name=l70 sig_type=std_logic lab=mta1}
C {lab_pin.sym} 20 -1220 0 0 {name=l71 sig_type=std_logic lab=sa}
C {lab_pin.sym} -20 -1250 0 1 {name=l72 sig_type=std_logic lab=pb_tail}
C {lab_pin.sym} 20 -1250 0 0 {name=l73 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 200 -1400 0 0 {name=MTA2U W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -1430 0 0 {name=l74 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 220 -1370 0 0 {name=l75 sig_type=std_logic lab=mta2}
C {lab_pin.sym} 180 -1400 0 1 {name=l76 sig_type=std_logic lab=pb_tail}
C {lab_pin.sym} 220 -1400 0 0 {name=l77 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 200 -1250 0 0 {name=MTA2V W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -1280 0 0 {name=l78 sig_type=std_logic lab=mta2}
C {lab_pin.sym} 220 -1220 0 0 {name=l79 sig_type=std_logic lab=sa}
C {lab_pin.sym} 180 -1250 0 1 {name=l80 sig_type=std_logic lab=pb_tail}
C {lab_pin.sym} 220 -1250 0 0 {name=l81 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 400 -1400 0 0 {name=MTA3U W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -1430 0 0 {name=l82 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 420 -1370 0 0 {name=l83 sig_type=std_logic lab=mta3}
C {lab_pin.sym} 380 -1400 0 1 {name=l84 sig_type=std_logic lab=pb_tail}
C {lab_pin.sym} 420 -1400 0 0 {name=l85 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 400 -1250 0 0 {name=MTA3V W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -1280 0 0 {name=l86 sig_type=std_logic lab=mta3}
C {lab_pin.sym} 420 -1220 0 0 {name=l87 sig_type=std_logic lab=sa}
C {lab_pin.sym} 380 -1250 0 1 {name=l88 sig_type=std_logic lab=pb_tail}
C {lab_pin.sym} 420 -1250 0 0 {name=l89 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 600 -1400 0 0 {name=MTA4U W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -1430 0 0 {name=l90 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 620 -1370 0 0 {name=l91 sig_type=std_logic lab=mta4}
C {lab_pin.sym} 580 -1400 0 1 {name=l92 sig_type=std_logic lab=pb_tail}
C {lab_pin.sym} 620 -1400 0 0 {name=l93 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 600 -1250 0 0 {name=MTA4V W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -1280 0 0 {name=l94 sig_type=std_logic lab=mta4}
C {lab_pin.sym} 620 -1220 0 0 {name=l95 sig_type=std_logic lab=sa}
C {lab_pin.sym} 580 -1250 0 1 {name=l96 sig_type=std_logic lab=pb_tail}
C {lab_pin.sym} 620 -1250 0 0 {name=l97 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 800 -1400 0 0 {name=MTA5U W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -1430 0 0 {name=l98 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 820 -1370 0 0 {name=l99 sig_type=std_logic lab=mta5}
C {lab_pin.sym} 780 -1400 0 1 {name=l100 sig_type=std_logic lab=pb_tail}
C {lab_pin.sym} 820 -1400 0 0 {name=l101 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 800 -1250 0 0 {name=MTA5V W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -1280 0 0 {name=l102 sig_type=std_logic lab=mta5}
C {lab_pin.sym} 820 -1220 0 0 {name=l103 sig_type=std_logic lab=sa}
C {lab_pin.sym} 780 -1250 0 1 {name=l104 sig_type=std_logic lab=pb_tail}
C {lab_pin.sym} 820 -1250 0 0 {name=l105 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -1400 0 0 {name=MTA6U W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -1430 0 0 {name=l106 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1020 -1370 0 0 {name=l107 sig_type=std_logic lab=mta6}
C {lab_pin.sym} 980 -1400 0 1 {name=l108 sig_type=std_logic lab=pb_tail}
C {lab_pin.sym} 1020 -1400 0 0 {name=l109 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -1250 0 0 {name=MTA6V W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -1280 0 0 {name=l110 sig_type=std_logic lab=mta6}
C {lab_pin.sym} 1020 -1220 0 0 {name=l111 sig_type=std_logic lab=sa}
C {lab_pin.sym} 980 -1250 0 1 {name=l112 sig_type=std_logic lab=pb_tail}
C {lab_pin.sym} 1020 -1250 0 0 {name=l113 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -1400 0 0 {name=MTA7U W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -1430 0 0 {name=l114 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1220 -1370 0 0 {name=l115 sig_type=std_logic lab=mta7}
C {lab_pin.sym} 1180 -1400 0 1 {name=l116 sig_type=std_logic lab=pb_tail}
C {lab_pin.sym} 1220 -1400 0 0 {name=l117 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -1250 0 0 {name=MTA7V W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -1280 0 0 {name=l118 sig_type=std_logic lab=mta7}
C {lab_pin.sym} 1220 -1220 0 0 {name=l119 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1180 -1250 0 1 {name=l120 sig_type=std_logic lab=pb_tail}
C {lab_pin.sym} 1220 -1250 0 0 {name=l121 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -1400 0 0 {name=MTA8U W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -1430 0 0 {name=l122 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1420 -1370 0 0 {name=l123 sig_type=std_logic lab=mta8}
C {lab_pin.sym} 1380 -1400 0 1 {name=l124 sig_type=std_logic lab=pb_tail}
C {lab_pin.sym} 1420 -1400 0 0 {name=l125 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -1250 0 0 {name=MTA8V W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -1280 0 0 {name=l126 sig_type=std_logic lab=mta8}
C {lab_pin.sym} 1420 -1220 0 0 {name=l127 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1380 -1250 0 1 {name=l128 sig_type=std_logic lab=pb_tail}
C {lab_pin.sym} 1420 -1250 0 0 {name=l129 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -1400 0 0 {name=MTA9U W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -1430 0 0 {name=l130 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1620 -1370 0 0 {name=l131 sig_type=std_logic lab=mta9}
C {lab_pin.sym} 1580 -1400 0 1 {name=l132 sig_type=std_logic lab=pb_tail}
C {lab_pin.sym} 1620 -1400 0 0 {name=l133 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -1250 0 0 {name=MTA9V W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -1280 0 0 {name=l134 sig_type=std_logic lab=mta9}
C {lab_pin.sym} 1620 -1220 0 0 {name=l135 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1580 -1250 0 1 {name=l136 sig_type=std_logic lab=pb_tail}
C {lab_pin.sym} 1620 -1250 0 0 {name=l137 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -1400 0 0 {name=MTA10U W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -1430 0 0 {name=l138 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1820 -1370 0 0 {name=l139 sig_type=std_logic lab=mta10}
C {lab_pin.sym} 1780 -1400 0 1 {name=l140 sig_type=std_logic lab=pb_tail}
C {lab_pin.sym} 1820 -1400 0 0 {name=l141 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -1250 0 0 {name=MTA10V W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -1280 0 0 {name=l142 sig_type=std_logic lab=mta10}
C {lab_pin.sym} 1820 -1220 0 0 {name=l143 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1780 -1250 0 1 {name=l144 sig_type=std_logic lab=pb_tail}
C {lab_pin.sym} 1820 -1250 0 0 {name=l145 sig_type=std_logic lab=vdda}
T {5 units of 0.5 uA per side; a unit is two stacks of two W=2 L=8 in series, the bias diode's ratio at four times its area for flicker} 2060 -1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1000 0 0 {name=MTB1U W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -1030 0 0 {name=l146 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 -970 0 0 {name=l147 sig_type=std_logic lab=mtb1}
C {lab_pin.sym} -20 -1000 0 1 {name=l148 sig_type=std_logic lab=pb_tail}
C {lab_pin.sym} 20 -1000 0 0 {name=l149 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 0 -850 0 0 {name=MTB1V W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -880 0 0 {name=l150 sig_type=std_logic lab=mtb1}
C {lab_pin.sym} 20 -820 0 0 {name=l151 sig_type=std_logic lab=sb}
C {lab_pin.sym} -20 -850 0 1 {name=l152 sig_type=std_logic lab=pb_tail}
C {lab_pin.sym} 20 -850 0 0 {name=l153 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 200 -1000 0 0 {name=MTB2U W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -1030 0 0 {name=l154 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 220 -970 0 0 {name=l155 sig_type=std_logic lab=mtb2}
C {lab_pin.sym} 180 -1000 0 1 {name=l156 sig_type=std_logic lab=pb_tail}
C {lab_pin.sym} 220 -1000 0 0 {name=l157 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 200 -850 0 0 {name=MTB2V W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -880 0 0 {name=l158 sig_type=std_logic lab=mtb2}
C {lab_pin.sym} 220 -820 0 0 {name=l159 sig_type=std_logic lab=sb}
C {lab_pin.sym} 180 -850 0 1 {name=l160 sig_type=std_logic lab=pb_tail}
C {lab_pin.sym} 220 -850 0 0 {name=l161 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 400 -1000 0 0 {name=MTB3U W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -1030 0 0 {name=l162 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 420 -970 0 0 {name=l163 sig_type=std_logic lab=mtb3}
C {lab_pin.sym} 380 -1000 0 1 {name=l164 sig_type=std_logic lab=pb_tail}
C {lab_pin.sym} 420 -1000 0 0 {name=l165 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 400 -850 0 0 {name=MTB3V W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -880 0 0 {name=l166 sig_type=std_logic lab=mtb3}
C {lab_pin.sym} 420 -820 0 0 {name=l167 sig_type=std_logic lab=sb}
C {lab_pin.sym} 380 -850 0 1 {name=l168 sig_type=std_logic lab=pb_tail}
C {lab_pin.sym} 420 -850 0 0 {name=l169 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 600 -1000 0 0 {name=MTB4U W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -1030 0 0 {name=l170 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 620 -970 0 0 {name=l171 sig_type=std_logic lab=mtb4}
C {lab_pin.sym} 580 -1000 0 1 {name=l172 sig_type=std_logic lab=pb_tail}
C {lab_pin.sym} 620 -1000 0 0 {name=l173 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 600 -850 0 0 {name=MTB4V W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -880 0 0 {name=l174 sig_type=std_logic lab=mtb4}
C {lab_pin.sym} 620 -820 0 0 {name=l175 sig_type=std_logic lab=sb}
C {lab_pin.sym} 580 -850 0 1 {name=l176 sig_type=std_logic lab=pb_tail}
C {lab_pin.sym} 620 -850 0 0 {name=l177 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 800 -1000 0 0 {name=MTB5U W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -1030 0 0 {name=l178 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 820 -970 0 0 {name=l179 sig_type=std_logic lab=mtb5}
C {lab_pin.sym} 780 -1000 0 1 {name=l180 sig_type=std_logic lab=pb_tail}
C {lab_pin.sym} 820 -1000 0 0 {name=l181 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 800 -850 0 0 {name=MTB5V W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -880 0 0 {name=l182 sig_type=std_logic lab=mtb5}
C {lab_pin.sym} 820 -820 0 0 {name=l183 sig_type=std_logic lab=sb}
C {lab_pin.sym} 780 -850 0 1 {name=l184 sig_type=std_logic lab=pb_tail}
C {lab_pin.sym} 820 -850 0 0 {name=l185 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -1000 0 0 {name=MTB6U W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -1030 0 0 {name=l186 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1020 -970 0 0 {name=l187 sig_type=std_logic lab=mtb6}
C {lab_pin.sym} 980 -1000 0 1 {name=l188 sig_type=std_logic lab=pb_tail}
C {lab_pin.sym} 1020 -1000 0 0 {name=l189 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -850 0 0 {name=MTB6V W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -880 0 0 {name=l190 sig_type=std_logic lab=mtb6}
C {lab_pin.sym} 1020 -820 0 0 {name=l191 sig_type=std_logic lab=sb}
C {lab_pin.sym} 980 -850 0 1 {name=l192 sig_type=std_logic lab=pb_tail}
C {lab_pin.sym} 1020 -850 0 0 {name=l193 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -1000 0 0 {name=MTB7U W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -1030 0 0 {name=l194 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1220 -970 0 0 {name=l195 sig_type=std_logic lab=mtb7}
C {lab_pin.sym} 1180 -1000 0 1 {name=l196 sig_type=std_logic lab=pb_tail}
C {lab_pin.sym} 1220 -1000 0 0 {name=l197 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -850 0 0 {name=MTB7V W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -880 0 0 {name=l198 sig_type=std_logic lab=mtb7}
C {lab_pin.sym} 1220 -820 0 0 {name=l199 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1180 -850 0 1 {name=l200 sig_type=std_logic lab=pb_tail}
C {lab_pin.sym} 1220 -850 0 0 {name=l201 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -1000 0 0 {name=MTB8U W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -1030 0 0 {name=l202 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1420 -970 0 0 {name=l203 sig_type=std_logic lab=mtb8}
C {lab_pin.sym} 1380 -1000 0 1 {name=l204 sig_type=std_logic lab=pb_tail}
C {lab_pin.sym} 1420 -1000 0 0 {name=l205 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -850 0 0 {name=MTB8V W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -880 0 0 {name=l206 sig_type=std_logic lab=mtb8}
C {lab_pin.sym} 1420 -820 0 0 {name=l207 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1380 -850 0 1 {name=l208 sig_type=std_logic lab=pb_tail}
C {lab_pin.sym} 1420 -850 0 0 {name=l209 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -1000 0 0 {name=MTB9U W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -1030 0 0 {name=l210 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1620 -970 0 0 {name=l211 sig_type=std_logic lab=mtb9}
C {lab_pin.sym} 1580 -1000 0 1 {name=l212 sig_type=std_logic lab=pb_tail}
C {lab_pin.sym} 1620 -1000 0 0 {name=l213 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -850 0 0 {name=MTB9V W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -880 0 0 {name=l214 sig_type=std_logic lab=mtb9}
C {lab_pin.sym} 1620 -820 0 0 {name=l215 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1580 -850 0 1 {name=l216 sig_type=std_logic lab=pb_tail}
C {lab_pin.sym} 1620 -850 0 0 {name=l217 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -1000 0 0 {name=MTB10U W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -1030 0 0 {name=l218 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1820 -970 0 0 {name=l219 sig_type=std_logic lab=mtb10}
C {lab_pin.sym} 1780 -1000 0 1 {name=l220 sig_type=std_logic lab=pb_tail}
C {lab_pin.sym} 1820 -1000 0 0 {name=l221 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -850 0 0 {name=MTB10V W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -880 0 0 {name=l222 sig_type=std_logic lab=mtb10}
C {lab_pin.sym} 1820 -820 0 0 {name=l223 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1780 -850 0 1 {name=l224 sig_type=std_logic lab=pb_tail}
C {lab_pin.sym} 1820 -850 0 0 {name=l225 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 500 0 0 {name=MXA W=17.5 L=1 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 470 0 0 {name=l226 sig_type=std_logic lab=sxa}
C {lab_pin.sym} 2420 530 0 0 {name=l227 sig_type=std_logic lab=dxa}
C {lab_pin.sym} 2380 500 0 1 {name=l228 sig_type=std_logic lab=inp}
C {lab_pin.sym} 2420 500 0 0 {name=l229 sig_type=std_logic lab=vdda}
T {auxiliary cell, 0.25 uA per side, subtracts the gm bump at zero input} 2460 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 500 0 0 {name=MXB W=17.5 L=1 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3120 470 0 0 {name=l230 sig_type=std_logic lab=sxb}
C {lab_pin.sym} 3120 530 0 0 {name=l231 sig_type=std_logic lab=dxb}
C {lab_pin.sym} 3080 500 0 1 {name=l232 sig_type=std_logic lab=inn}
C {lab_pin.sym} 3120 500 0 0 {name=l233 sig_type=std_logic lab=vdda}
T {matches MXA} 3160 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3800 500 0 0 {name=RAUX W=0.35 L=950 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3800 470 0 0 {name=l234 sig_type=std_logic lab=sxa}
C {lab_pin.sym} 3800 530 0 0 {name=l235 sig_type=std_logic lab=sxb}
C {lab_pin.sym} 3780 500 0 1 {name=l236 sig_type=std_logic lab=vdda}
T {947 kOhm, R*I = 0.24 V; draw beside RDEG in the same poly width} 3840 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 800 0 0 {name=MCXA W=25 L=1 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 770 0 0 {name=l237 sig_type=std_logic lab=dxa}
C {lab_pin.sym} 2420 830 0 0 {name=l238 sig_type=std_logic lab=v1p}
C {lab_pin.sym} 2380 800 0 1 {name=l239 sig_type=std_logic lab=pb_cas}
C {lab_pin.sym} 2420 800 0 0 {name=l240 sig_type=std_logic lab=vdda}
T {crossed: inp drains into v1p; L=1 at W/L=25 splits the drain room of a fully switched side between pair and cascode} 2460 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 800 0 0 {name=MCXB W=25 L=1 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3120 770 0 0 {name=l241 sig_type=std_logic lab=dxb}
C {lab_pin.sym} 3120 830 0 0 {name=l242 sig_type=std_logic lab=v1n}
C {lab_pin.sym} 3080 800 0 1 {name=l243 sig_type=std_logic lab=pb_cas}
C {lab_pin.sym} 3120 800 0 0 {name=l244 sig_type=std_logic lab=vdda}
T {matches MCXA} 3160 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -1400 0 0 {name=MTXA1U W=2 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 -1430 0 0 {name=l245 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3420 -1370 0 0 {name=l246 sig_type=std_logic lab=mtxa1}
C {lab_pin.sym} 3380 -1400 0 1 {name=l247 sig_type=std_logic lab=pb_tail}
C {lab_pin.sym} 3420 -1400 0 0 {name=l248 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -1250 0 0 {name=MTXA1V W=2 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 -1280 0 0 {name=l249 sig_type=std_logic lab=mtxa1}
C {lab_pin.sym} 3420 -1220 0 0 {name=l250 sig_type=std_logic lab=sxa}
C {lab_pin.sym} 3380 -1250 0 1 {name=l251 sig_type=std_logic lab=pb_tail}
C {lab_pin.sym} 3420 -1250 0 0 {name=l252 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -1400 0 0 {name=MTXA2U W=2 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -1430 0 0 {name=l253 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3620 -1370 0 0 {name=l254 sig_type=std_logic lab=mtxa2}
C {lab_pin.sym} 3580 -1400 0 1 {name=l255 sig_type=std_logic lab=pb_tail}
C {lab_pin.sym} 3620 -1400 0 0 {name=l256 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -1250 0 0 {name=MTXA2V W=2 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -1280 0 0 {name=l257 sig_type=std_logic lab=mtxa2}
C {lab_pin.sym} 3620 -1220 0 0 {name=l258 sig_type=std_logic lab=sxa}
C {lab_pin.sym} 3580 -1250 0 1 {name=l259 sig_type=std_logic lab=pb_tail}
C {lab_pin.sym} 3620 -1250 0 0 {name=l260 sig_type=std_logic lab=vdda}
T {one W=2 L=16 unit (0.25 uA) per side as two stacks of two} 3860 -1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -1000 0 0 {name=MTXB1U W=2 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 -1030 0 0 {name=l261 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3420 -970 0 0 {name=l262 sig_type=std_logic lab=mtxb1}
C {lab_pin.sym} 3380 -1000 0 1 {name=l263 sig_type=std_logic lab=pb_tail}
C {lab_pin.sym} 3420 -1000 0 0 {name=l264 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -850 0 0 {name=MTXB1V W=2 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 -880 0 0 {name=l265 sig_type=std_logic lab=mtxb1}
C {lab_pin.sym} 3420 -820 0 0 {name=l266 sig_type=std_logic lab=sxb}
C {lab_pin.sym} 3380 -850 0 1 {name=l267 sig_type=std_logic lab=pb_tail}
C {lab_pin.sym} 3420 -850 0 0 {name=l268 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -1000 0 0 {name=MTXB2U W=2 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -1030 0 0 {name=l269 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3620 -970 0 0 {name=l270 sig_type=std_logic lab=mtxb2}
C {lab_pin.sym} 3580 -1000 0 1 {name=l271 sig_type=std_logic lab=pb_tail}
C {lab_pin.sym} 3620 -1000 0 0 {name=l272 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -850 0 0 {name=MTXB2V W=2 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -880 0 0 {name=l273 sig_type=std_logic lab=mtxb2}
C {lab_pin.sym} 3620 -820 0 0 {name=l274 sig_type=std_logic lab=sxb}
C {lab_pin.sym} 3580 -850 0 1 {name=l275 sig_type=std_logic lab=pb_tail}
C {lab_pin.sym} 3620 -850 0 0 {name=l276 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MLP1 W=18 L=20 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l277 sig_type=std_logic lab=lpu}
C {lab_pin.sym} 20 1130 0 0 {name=l278 sig_type=std_logic lab=lp}
C {lab_pin.sym} -20 1100 0 1 {name=l279 sig_type=std_logic lab=cmi1}
C {lab_pin.sym} 20 1100 0 0 {name=l280 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1250 0 0 {name=MLP2 W=18 L=20 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1220 0 0 {name=l281 sig_type=std_logic lab=lp}
C {lab_pin.sym} 20 1280 0 0 {name=l282 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 1250 0 1 {name=l283 sig_type=std_logic lab=cmi1}
C {lab_pin.sym} 20 1250 0 0 {name=l284 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 1100 0 0 {name=MLN1 W=18 L=20 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1070 0 0 {name=l285 sig_type=std_logic lab=lnu}
C {lab_pin.sym} 720 1130 0 0 {name=l286 sig_type=std_logic lab=ln}
C {lab_pin.sym} 680 1100 0 1 {name=l287 sig_type=std_logic lab=cmi1}
C {lab_pin.sym} 720 1100 0 0 {name=l288 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 1250 0 0 {name=MLN2 W=18 L=20 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1220 0 0 {name=l289 sig_type=std_logic lab=ln}
C {lab_pin.sym} 720 1280 0 0 {name=l290 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 1250 0 1 {name=l291 sig_type=std_logic lab=cmi1}
C {lab_pin.sym} 720 1250 0 0 {name=l292 sig_type=std_logic lab=vss}
T {two W=18 L=20 in series per side (720 um2) under the LVT top device, 1.9 uA each; wider would lower Vdsat further but loads cmi1 and slows wake-up} 60 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1550 0 0 {name=MCT1 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1520 0 0 {name=l293 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 1580 0 0 {name=l294 sig_type=std_logic lab=cs1}
C {lab_pin.sym} -20 1550 0 1 {name=l295 sig_type=std_logic lab=pb_cmfb}
C {lab_pin.sym} 20 1550 0 0 {name=l296 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 700 1550 0 0 {name=MCT2 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1520 0 0 {name=l297 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 720 1580 0 0 {name=l298 sig_type=std_logic lab=cs2}
C {lab_pin.sym} 680 1550 0 1 {name=l299 sig_type=std_logic lab=pb_cmfb}
C {lab_pin.sym} 720 1550 0 0 {name=l300 sig_type=std_logic lab=vdda}
T {one 0.5 uA unit per pair; CMFB1 only trims the feed-forward} 60 1530 0 0 0.2 0.2 {}
T {matches MCT1} 760 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1100 0 0 {name=CCP model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 1070 0 0 {name=l301 sig_type=std_logic lab=v1p}
C {lab_pin.sym} 1400 1130 0 0 {name=l302 sig_type=std_logic lab=cmi1}
T {Miller compensation of the CM loop, 1.8 pF per side} 1440 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1750 1100 0 0 {name=CCN model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1750 1070 0 0 {name=l303 sig_type=std_logic lab=v1n}
C {lab_pin.sym} 1750 1130 0 0 {name=l304 sig_type=std_logic lab=cmi1}
C {sky130_fd_pr/pfet_01v8.sym} 2600 2700 0 0 {name=MFF1 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 2670 0 0 {name=l305 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2620 2730 0 0 {name=l306 sig_type=std_logic lab=cmo1}
C {lab_pin.sym} 2580 2700 0 1 {name=l307 sig_type=std_logic lab=pb_cmfb}
C {lab_pin.sym} 2620 2700 0 0 {name=l308 sig_type=std_logic lab=vdda}
T {feed-forward, 1 uA from pb_cmfb: the loads take their current as the line comes up, and boost speeds the wake-up} 2660 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 2700 0 0 {name=MFF2 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 2670 0 0 {name=l309 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2820 2730 0 0 {name=l310 sig_type=std_logic lab=cmo1}
C {lab_pin.sym} 2780 2700 0 1 {name=l311 sig_type=std_logic lab=pb_cmfb}
C {lab_pin.sym} 2820 2700 0 0 {name=l312 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2700 0 0 {name=MDF1 W=9.375 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2670 0 0 {name=l313 sig_type=std_logic lab=dfu}
C {lab_pin.sym} 1420 2730 0 0 {name=l314 sig_type=std_logic lab=dfm}
C {lab_pin.sym} 1380 2700 0 1 {name=l315 sig_type=std_logic lab=cmo1}
C {lab_pin.sym} 1420 2700 0 0 {name=l316 sig_type=std_logic lab=vss}
T {diode 1:1.92 to the loads, same three-high stack; W=9.375 makes up the 4 % that the stacked tails lose, one finger because nf=2 shifts the ratio by 3 %} 1460 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2850 0 0 {name=MDF2 W=9.375 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2820 0 0 {name=l317 sig_type=std_logic lab=dfm}
C {lab_pin.sym} 1420 2880 0 0 {name=l318 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 2850 0 1 {name=l319 sig_type=std_logic lab=cmo1}
C {lab_pin.sym} 1420 2850 0 0 {name=l320 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 950 0 0 {name=MLP0 W=36 L=4 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 920 0 0 {name=l321 sig_type=std_logic lab=v1p}
C {lab_pin.sym} 20 980 0 0 {name=l322 sig_type=std_logic lab=lpu}
C {lab_pin.sym} -20 950 0 1 {name=l323 sig_type=std_logic lab=cmi1}
C {lab_pin.sym} 20 950 0 0 {name=l324 sig_type=std_logic lab=vss}
T {self-cascode top: W/L=9 sits in weak inversion, which leaves the pair below it about 0.24 V} 60 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 950 0 0 {name=MLN0 W=36 L=4 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 920 0 0 {name=l325 sig_type=std_logic lab=v1n}
C {lab_pin.sym} 720 980 0 0 {name=l326 sig_type=std_logic lab=lnu}
C {lab_pin.sym} 680 950 0 1 {name=l327 sig_type=std_logic lab=cmi1}
C {lab_pin.sym} 720 950 0 0 {name=l328 sig_type=std_logic lab=vss}
T {matches MLP0} 760 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 2550 0 0 {name=MDF0 W=18.75 L=4 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 2520 0 0 {name=l329 sig_type=std_logic lab=cmo1}
C {lab_pin.sym} 1420 2580 0 0 {name=l330 sig_type=std_logic lab=dfu}
C {lab_pin.sym} 1380 2550 0 1 {name=l331 sig_type=std_logic lab=cmo1}
C {lab_pin.sym} 1420 2550 0 0 {name=l332 sig_type=std_logic lab=vss}
T {diode copy of MLP0, same finger width} 1460 2530 0 0 0.2 0.2 {}
