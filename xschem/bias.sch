v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} -300 -400 0 0 0.5 0.5 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=vdda}
C {iopin.sym} -300 -280 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -260 0 0 {name=p3 lab=iref}
C {ipin.sym} -300 -240 0 0 {name=p4 lab=bias_en}
C {ipin.sym} -300 -220 0 0 {name=p5 lab=boost}
C {opin.sym} -300 -200 0 0 {name=p6 lab=pb_tail}
C {opin.sym} -300 -180 0 0 {name=p7 lab=pb_cas}
C {opin.sym} -300 -160 0 0 {name=p8 lab=pb_tail2}
C {opin.sym} -300 -140 0 0 {name=p9 lab=pb_cmfb}
C {opin.sym} -300 -120 0 0 {name=p10 lab=nb_dac}
C {opin.sym} -300 -100 0 0 {name=p11 lab=vcm1}
C {opin.sym} -300 -80 0 0 {name=p12 lab=vcm2}
C {sky130_fd_pr/nfet_01v8.sym} 100 -200 0 0 {name=MNen W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -230 0 0 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} 80 -200 0 1 {name=l2 sig_type=std_logic lab=en_h}
C {lab_pin.sym} 120 -170 0 0 {name=l3 sig_type=std_logic lab=nref}
C {lab_pin.sym} 120 -200 0 0 {name=l4 sig_type=std_logic lab=vss}
T {opens the reference path in power-down} 160 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -200 0 0 {name=MNref W=2 L=8 mult=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -230 0 0 {name=l5 sig_type=std_logic lab=nref}
C {lab_pin.sym} 500 -200 0 1 {name=l6 sig_type=std_logic lab=nref}
C {lab_pin.sym} 540 -170 0 0 {name=l7 sig_type=std_logic lab=nref_s}
C {lab_pin.sym} 540 -200 0 0 {name=l8 sig_type=std_logic lab=vss}
T {1 uA diode, long L for matching} 580 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 -200 0 0 {name=MN1 W=2 L=8 mult=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 -230 0 0 {name=l9 sig_type=std_logic lab=pb_tail}
C {lab_pin.sym} 920 -200 0 1 {name=l10 sig_type=std_logic lab=nref}
C {lab_pin.sym} 960 -170 0 0 {name=l11 sig_type=std_logic lab=mn1_s}
C {lab_pin.sym} 960 -200 0 0 {name=l12 sig_type=std_logic lab=vss}
T {2 uA: the tail line carries 4.4 pF and is not boosted, so the tails never overshoot} 1000 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -200 0 0 {name=MN2 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -230 0 0 {name=l13 sig_type=std_logic lab=pb_tail2}
C {lab_pin.sym} 1340 -200 0 1 {name=l14 sig_type=std_logic lab=nref}
C {lab_pin.sym} 1380 -170 0 0 {name=l15 sig_type=std_logic lab=mn2_s}
C {lab_pin.sym} 1380 -200 0 0 {name=l16 sig_type=std_logic lab=vss}
T {0.5 uA} 1420 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -20 0 0 {name=MN3 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -50 0 0 {name=l17 sig_type=std_logic lab=pb_cmfb}
C {lab_pin.sym} 80 -20 0 1 {name=l18 sig_type=std_logic lab=nref}
C {lab_pin.sym} 120 10 0 0 {name=l19 sig_type=std_logic lab=mn3_s}
C {lab_pin.sym} 120 -20 0 0 {name=l20 sig_type=std_logic lab=vss}
T {0.5 uA} 160 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 -20 0 0 {name=MP1 W=2 L=8 mult=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -50 0 0 {name=l21 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 500 -20 0 1 {name=l22 sig_type=std_logic lab=pb_tail}
C {lab_pin.sym} 540 10 0 0 {name=l23 sig_type=std_logic lab=pb_tail}
C {lab_pin.sym} 540 -20 0 0 {name=l24 sig_type=std_logic lab=vdda}
T {four units of 0.5 uA; loads copy whole W=2 L=8 units} 580 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 -20 0 0 {name=MP2 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 -50 0 0 {name=l25 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 920 -20 0 1 {name=l26 sig_type=std_logic lab=pb_tail2}
C {lab_pin.sym} 960 10 0 0 {name=l27 sig_type=std_logic lab=pb_tail2}
C {lab_pin.sym} 960 -20 0 0 {name=l28 sig_type=std_logic lab=vdda}
T {same density as the tail unit} 1000 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -20 0 0 {name=MP3 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -50 0 0 {name=l29 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1340 -20 0 1 {name=l30 sig_type=std_logic lab=pb_cmfb}
C {lab_pin.sym} 1380 10 0 0 {name=l31 sig_type=std_logic lab=pb_cmfb}
C {lab_pin.sym} 1380 -20 0 0 {name=l32 sig_type=std_logic lab=vdda}
T {same density as the tail unit} 1420 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 940 160 0 0 {name=RF W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 940 130 0 0 {name=l41 sig_type=std_logic lab=nb_dac_d}
C {lab_pin.sym} 940 190 0 0 {name=l42 sig_type=std_logic lab=nb_dac}
C {lab_pin.sym} 920 160 0 1 {name=l43 sig_type=std_logic lab=vss}
T {150k into the 450 um2 of sink gates, which replace the 3 pF MOS capacitor} 1000 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 340 0 0 {name=MSF W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 310 0 0 {name=l48 sig_type=std_logic lab=nb_dac_d}
C {lab_pin.sym} 80 340 0 1 {name=l49 sig_type=std_logic lab=boost}
C {lab_pin.sym} 120 370 0 0 {name=l50 sig_type=std_logic lab=nb_dac}
C {lab_pin.sym} 120 340 0 0 {name=l51 sig_type=std_logic lab=vss}
T {bypasses RF while boost triples the line current} 160 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 340 0 0 {name=MP5 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 310 0 0 {name=l52 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 500 340 0 1 {name=l53 sig_type=std_logic lab=pb_tail2}
C {lab_pin.sym} 540 370 0 0 {name=l54 sig_type=std_logic lab=vcm1}
C {lab_pin.sym} 540 340 0 0 {name=l55 sig_type=std_logic lab=vdda}
T {0.5 uA into the string, from a line that boost leaves alone} 580 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 940 340 0 0 {name=RA W=0.35 L=160 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 940 310 0 0 {name=l56 sig_type=std_logic lab=vcm1}
C {lab_pin.sym} 940 370 0 0 {name=l57 sig_type=std_logic lab=pb_cas}
C {lab_pin.sym} 920 340 0 1 {name=l58 sig_type=std_logic lab=vss}
T {160k} 1000 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1360 340 0 0 {name=RB W=0.35 L=140 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1360 310 0 0 {name=l59 sig_type=std_logic lab=pb_cas}
C {lab_pin.sym} 1360 370 0 0 {name=l60 sig_type=std_logic lab=vcm2}
C {lab_pin.sym} 1340 340 0 1 {name=l61 sig_type=std_logic lab=vss}
T {140k} 1420 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 520 0 0 {name=RC W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 490 0 0 {name=l62 sig_type=std_logic lab=vcm2}
C {lab_pin.sym} 100 550 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 520 0 1 {name=l64 sig_type=std_logic lab=vss}
T {500k, vcm2 0.25 V} 160 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 520 0 0 {name=MP4B W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 490 0 0 {name=l65 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 500 520 0 1 {name=l66 sig_type=std_logic lab=pb_cmfb}
C {lab_pin.sym} 540 550 0 0 {name=l67 sig_type=std_logic lab=b4}
C {lab_pin.sym} 540 520 0 0 {name=l68 sig_type=std_logic lab=vdda}
T {1.5 uA extra from the boosted CMFB line while boost is high; a larger boost brings the DAC current up before the TCC tails and v1 then overshoots} 580 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 520 0 0 {name=MS4B W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 490 0 0 {name=l69 sig_type=std_logic lab=b4}
C {lab_pin.sym} 920 520 0 1 {name=l70 sig_type=std_logic lab=boost_b}
C {lab_pin.sym} 960 550 0 0 {name=l71 sig_type=std_logic lab=nb_dac_d}
C {lab_pin.sym} 960 520 0 0 {name=l72 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1360 520 0 0 {name=MPI3 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 490 0 0 {name=l73 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1340 520 0 1 {name=l74 sig_type=std_logic lab=boost}
C {lab_pin.sym} 1380 550 0 0 {name=l75 sig_type=std_logic lab=boost_b}
C {lab_pin.sym} 1380 520 0 0 {name=l76 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 100 700 0 0 {name=MNI3 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 670 0 0 {name=l77 sig_type=std_logic lab=boost_b}
C {lab_pin.sym} 80 700 0 1 {name=l78 sig_type=std_logic lab=boost}
C {lab_pin.sym} 120 730 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 700 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 700 0 0 {name=MN3B W=2 L=8 mult=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 670 0 0 {name=l81 sig_type=std_logic lab=b3}
C {lab_pin.sym} 500 700 0 1 {name=l82 sig_type=std_logic lab=nref}
C {lab_pin.sym} 540 730 0 0 {name=l83 sig_type=std_logic lab=mn3b_s}
C {lab_pin.sym} 540 700 0 0 {name=l84 sig_type=std_logic lab=vss}
T {1 uA extra: triples pb_cmfb, and so the CMFB1, CMFB2 and feed-forward currents, while boost is high} 580 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 700 0 0 {name=MS3B W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 670 0 0 {name=l85 sig_type=std_logic lab=pb_cmfb}
C {lab_pin.sym} 920 700 0 1 {name=l86 sig_type=std_logic lab=boost}
C {lab_pin.sym} 960 730 0 0 {name=l87 sig_type=std_logic lab=b3}
C {lab_pin.sym} 960 700 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1360 700 0 0 {name=MPI1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 670 0 0 {name=l89 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1340 700 0 1 {name=l90 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 1380 730 0 0 {name=l91 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1380 700 0 0 {name=l92 sig_type=std_logic lab=vdda}
T {long L limits leakage when vccd < vdda} 1420 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 880 0 0 {name=MNI1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 850 0 0 {name=l93 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 80 880 0 1 {name=l94 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 120 910 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 880 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 880 0 0 {name=MPI2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 850 0 0 {name=l97 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 500 880 0 1 {name=l98 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 540 910 0 0 {name=l99 sig_type=std_logic lab=en_h}
C {lab_pin.sym} 540 880 0 0 {name=l100 sig_type=std_logic lab=vdda}
T {bias_en at vdda level} 580 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 880 0 0 {name=MNI2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 850 0 0 {name=l101 sig_type=std_logic lab=en_h}
C {lab_pin.sym} 920 880 0 1 {name=l102 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 960 910 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 880 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1360 880 0 0 {name=MNPD1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 850 0 0 {name=l105 sig_type=std_logic lab=nref}
C {lab_pin.sym} 1340 880 0 1 {name=l106 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1380 910 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 880 0 0 {name=l108 sig_type=std_logic lab=vss}
T {gates to vss in power-down} 1420 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1060 0 0 {name=MNPD2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1030 0 0 {name=l109 sig_type=std_logic lab=nb_dac}
C {lab_pin.sym} 80 1060 0 1 {name=l110 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 120 1090 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 1060 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 1060 0 0 {name=MPPD1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1030 0 0 {name=l113 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 500 1060 0 1 {name=l114 sig_type=std_logic lab=en_h}
C {lab_pin.sym} 540 1090 0 0 {name=l115 sig_type=std_logic lab=pb_tail}
C {lab_pin.sym} 540 1060 0 0 {name=l116 sig_type=std_logic lab=vdda}
T {gates to vdda in power-down} 580 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 1060 0 0 {name=MPPD2 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 1030 0 0 {name=l117 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 920 1060 0 1 {name=l118 sig_type=std_logic lab=en_h}
C {lab_pin.sym} 960 1090 0 0 {name=l119 sig_type=std_logic lab=pb_tail2}
C {lab_pin.sym} 960 1060 0 0 {name=l120 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1360 1060 0 0 {name=MPPD3 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 1030 0 0 {name=l121 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1340 1060 0 1 {name=l122 sig_type=std_logic lab=en_h}
C {lab_pin.sym} 1380 1090 0 0 {name=l123 sig_type=std_logic lab=pb_cmfb}
C {lab_pin.sym} 1380 1060 0 0 {name=l124 sig_type=std_logic lab=vdda}
C {capa.sym} 100 1240 0 0 {name=CWpb_tail m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 100 1210 0 0 {name=l125 sig_type=std_logic lab=pb_tail}
C {lab_pin.sym} 100 1270 0 0 {name=l126 sig_type=std_logic lab=vdda}
T {wire load estimate, remove once drawn} 160 1220 0 0 0.2 0.2 {}
C {capa.sym} 520 1240 0 0 {name=CWnb_dac m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 520 1210 0 0 {name=l127 sig_type=std_logic lab=nb_dac}
C {lab_pin.sym} 520 1270 0 0 {name=l128 sig_type=std_logic lab=vss}
T {wire load estimate, remove once drawn} 580 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 1240 0 0 {name=MP6B W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 1210 0 0 {name=l4001 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 920 1240 0 1 {name=l4002 sig_type=std_logic lab=pb_cmfb}
C {lab_pin.sym} 960 1270 0 0 {name=l4003 sig_type=std_logic lab=b6}
C {lab_pin.sym} 960 1240 0 0 {name=l4004 sig_type=std_logic lab=vdda}
T {1.5 uA more into the load gates while boost is high: the feed-forward alone leaves cmi1 4 pC short at ss_cold when boost ends, and v1 overshoots once the TCC tails are up} 1000 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 1240 0 0 {name=MS6B W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 1210 0 0 {name=l4005 sig_type=std_logic lab=b6}
C {lab_pin.sym} 1340 1240 0 1 {name=l4006 sig_type=std_logic lab=boost_b}
C {lab_pin.sym} 1380 1270 0 0 {name=l4007 sig_type=std_logic lab=cmo1}
C {lab_pin.sym} 1380 1240 0 0 {name=l4008 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 100 1420 0 0 {name=MSR W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1390 0 0 {name=l200 sig_type=std_logic lab=cmo1}
C {lab_pin.sym} 80 1420 0 1 {name=l201 sig_type=std_logic lab=range}
C {lab_pin.sym} 120 1450 0 0 {name=l202 sig_type=std_logic lab=rng0}
C {lab_pin.sym} 120 1420 0 0 {name=l203 sig_type=std_logic lab=vss}
T {range high: takes the DAC's extra common-mode share off the feed-forward at cmo1} 160 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1420 0 0 {name=MNR1 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1390 0 0 {name=l204 sig_type=std_logic lab=rng0}
C {lab_pin.sym} 500 1420 0 1 {name=l205 sig_type=std_logic lab=nref}
C {lab_pin.sym} 540 1450 0 0 {name=l206 sig_type=std_logic lab=mnr_s}
C {lab_pin.sym} 540 1420 0 0 {name=l207 sig_type=std_logic lab=vss}
T {one nref unit; RNR sets about 0.1 uA, 1/1.92 of the 0.19 uA per side that range high adds to the DAC} 580 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 1800 0 0 {name=RREF W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 1770 0 0 {name=l1223 sig_type=std_logic lab=nref_s}
C {lab_pin.sym} 100 1830 0 0 {name=l1224 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 1800 0 1 {name=l1225 sig_type=std_logic lab=vss}
T {0.15 V under the 1 uA diode and under every mirror of nref: their noise reaches the lines about three times weaker} 160 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 1800 0 0 {name=RN1 W=0.35 L=75 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 1770 0 0 {name=l1226 sig_type=std_logic lab=mn1_s}
C {lab_pin.sym} 520 1830 0 0 {name=l1227 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 1800 0 1 {name=l1228 sig_type=std_logic lab=vss}
T {0.15 V at 2 uA} 580 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 940 1800 0 0 {name=RN2 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 940 1770 0 0 {name=l1229 sig_type=std_logic lab=mn2_s}
C {lab_pin.sym} 940 1830 0 0 {name=l1230 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1800 0 1 {name=l1231 sig_type=std_logic lab=vss}
T {0.15 V at 0.5 uA} 1000 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1360 1800 0 0 {name=RN3 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1360 1770 0 0 {name=l1232 sig_type=std_logic lab=mn3_s}
C {lab_pin.sym} 1360 1830 0 0 {name=l1233 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 1800 0 1 {name=l1234 sig_type=std_logic lab=vss}
T {0.15 V at 0.5 uA} 1420 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 1980 0 0 {name=RN3B W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 1950 0 0 {name=l1235 sig_type=std_logic lab=mn3b_s}
C {lab_pin.sym} 100 2010 0 0 {name=l1236 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 1980 0 1 {name=l1237 sig_type=std_logic lab=vss}
T {0.15 V at 1 uA} 160 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 1980 0 0 {name=RNR W=0.35 L=2400 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 1950 0 0 {name=l1238 sig_type=std_logic lab=mnr_s}
C {lab_pin.sym} 520 2010 0 0 {name=l1239 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 1980 0 1 {name=l1240 sig_type=std_logic lab=vss}
T {2.4M: about 0.24 V at 0.1 uA, because the unit runs at a fifth of its current} 580 1960 0 0 0.2 0.2 {}
T {1 uA into the DAC diode: four stacks of two pb_tail units; twice the current and eight times the area of the old unit for noise} 1000 1960 0 0 0.2 0.2 {}
T {DAC diode at 1 uA: eight sink devices (W=1.5 L=20) in parallel} 160 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1360 2160 0 0 {name=RN4 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1360 2130 0 0 {name=l2260 sig_type=std_logic lab=nb_dac_s}
C {lab_pin.sym} 1360 2190 0 0 {name=l2261 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 2160 0 1 {name=l2262 sig_type=std_logic lab=vss}
T {100k: the sink's 0.09 V at 1 uA} 1420 2140 0 0 0.2 0.2 {}
C {ipin.sym} -300 -60 0 0 {name=p13 lab=range}
C {opin.sym} -300 -40 0 0 {name=p14 lab=cmo1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 2340 0 0 {name=MNenl W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 2310 0 0 {name=l3262 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1340 2340 0 1 {name=l3263 sig_type=std_logic lab=en_h}
C {lab_pin.sym} 1380 2370 0 0 {name=l3264 sig_type=std_logic lab=nref}
C {lab_pin.sym} 1380 2340 0 0 {name=l3265 sig_type=std_logic lab=vss}
T {LVT beside MNen: degeneration puts nref 0.15 V higher, where MNen alone cannot pass 1 uA at ss_cold} 1420 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 1980 0 0 {name=MP4U W=2 L=8 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 1950 0 0 {name=l12309 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 920 1980 0 1 {name=l12310 sig_type=std_logic lab=pb_tail}
C {lab_pin.sym} 960 2010 0 0 {name=l12311 sig_type=std_logic lab=mp4a}
C {lab_pin.sym} 960 1980 0 0 {name=l12312 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1360 1980 0 0 {name=MP4L W=2 L=8 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 1950 0 0 {name=l12313 sig_type=std_logic lab=mp4a}
C {lab_pin.sym} 1340 1980 0 1 {name=l12314 sig_type=std_logic lab=pb_tail}
C {lab_pin.sym} 1380 2010 0 0 {name=l12315 sig_type=std_logic lab=nb_dac_d}
C {lab_pin.sym} 1380 1980 0 0 {name=l12316 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 100 2160 0 0 {name=MN4U W=1.5 L=20 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2130 0 0 {name=l13316 sig_type=std_logic lab=nb_dac_d}
C {lab_pin.sym} 80 2160 0 1 {name=l13317 sig_type=std_logic lab=nb_dac_d}
C {lab_pin.sym} 120 2190 0 0 {name=l13318 sig_type=std_logic lab=nb_dac_s}
C {lab_pin.sym} 120 2160 0 0 {name=l13319 sig_type=std_logic lab=vss}
