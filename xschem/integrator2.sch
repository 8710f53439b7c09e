v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {integrator2} -300 -500 0 0 0.5 0.5 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=vdda}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -360 0 0 {name=p3 lab=v1p}
C {ipin.sym} -300 -340 0 0 {name=p4 lab=v1n}
C {iopin.sym} -300 -320 0 0 {name=p5 lab=v2p}
C {iopin.sym} -300 -300 0 0 {name=p6 lab=v2n}
C {opin.sym} -300 -280 0 0 {name=p7 lab=cmo2}
C {ipin.sym} -300 -260 0 0 {name=p8 lab=cmi2}
C {ipin.sym} -300 -240 0 0 {name=p9 lab=rst}
C {ipin.sym} -300 -220 0 0 {name=p10 lab=pb_tail2}
C {ipin.sym} -300 -200 0 0 {name=p11 lab=pb_cmfb}
C {ipin.sym} -300 -180 0 0 {name=p12 lab=vcm2}
C {ipin.sym} -300 -160 0 0 {name=p13 lab=bias_en}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=MT1 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -130 0 0 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 120 -70 0 0 {name=l2 sig_type=std_logic lab=tail_p}
C {lab_pin.sym} 80 -100 0 1 {name=l3 sig_type=std_logic lab=pb_tail2}
C {lab_pin.sym} 120 -100 0 0 {name=l4 sig_type=std_logic lab=vdda}
T {0.5 uA, one unit of pb_tail2} 160 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 580 -100 0 0 {name=MT2 W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 -130 0 0 {name=l5 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 600 -70 0 0 {name=l6 sig_type=std_logic lab=tail_n}
C {lab_pin.sym} 560 -100 0 1 {name=l7 sig_type=std_logic lab=pb_tail2}
C {lab_pin.sym} 600 -100 0 0 {name=l8 sig_type=std_logic lab=vdda}
T {0.5 uA, one unit of pb_tail2} 640 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 -100 0 0 {name=MP1 W=20 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1080 -130 0 0 {name=l9 sig_type=std_logic lab=tail_p}
C {lab_pin.sym} 1080 -70 0 0 {name=l10 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} 1040 -100 0 1 {name=l11 sig_type=std_logic lab=v1p}
C {lab_pin.sym} 1080 -100 0 0 {name=l12 sig_type=std_logic lab=vdda}
T {source half of a self-cascode, well at vdda against the threshold spread} 1120 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 -100 0 0 {name=MP1C W=20 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1560 -130 0 0 {name=l13 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} 1560 -70 0 0 {name=l14 sig_type=std_logic lab=v2n}
C {lab_pin.sym} 1520 -100 0 1 {name=l15 sig_type=std_logic lab=v1p}
C {lab_pin.sym} 1560 -100 0 0 {name=l16 sig_type=std_logic lab=vdda}
T {drain half, 16x the W/L of MP1, keeps Vsd of MP1 near 0.2 V} 1600 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2020 -100 0 0 {name=MP2 W=20 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2040 -130 0 0 {name=l17 sig_type=std_logic lab=tail_n}
C {lab_pin.sym} 2040 -70 0 0 {name=l18 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 2000 -100 0 1 {name=l19 sig_type=std_logic lab=v1n}
C {lab_pin.sym} 2040 -100 0 0 {name=l20 sig_type=std_logic lab=vdda}
T {matches MP1} 2080 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 120 0 0 {name=MP2C W=20 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 90 0 0 {name=l21 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 120 150 0 0 {name=l22 sig_type=std_logic lab=v2p}
C {lab_pin.sym} 80 120 0 1 {name=l23 sig_type=std_logic lab=v1n}
C {lab_pin.sym} 120 120 0 0 {name=l24 sig_type=std_logic lab=vdda}
T {matches MP1C} 160 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 580 120 0 0 {name=RD W=0.35 L=272 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 580 90 0 0 {name=l25 sig_type=std_logic lab=tail_p}
C {lab_pin.sym} 580 150 0 0 {name=l26 sig_type=std_logic lab=tail_n}
C {lab_pin.sym} 560 120 0 1 {name=l27 sig_type=std_logic lab=vdda}
T {about 250 kOhm, sets Gm2 near 3.4 uS} 640 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 120 0 0 {name=MLBP W=24 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 90 0 0 {name=l28 sig_type=std_logic lab=load_p}
C {lab_pin.sym} 1080 150 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 120 0 1 {name=l30 sig_type=std_logic lab=cmi2}
C {lab_pin.sym} 1080 120 0 0 {name=l31 sig_type=std_logic lab=vss}
T {bottom of the self-cascode load, weak inversion} 1120 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1540 120 0 0 {name=MLTP W=24 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1560 90 0 0 {name=l32 sig_type=std_logic lab=v2p}
C {lab_pin.sym} 1560 150 0 0 {name=l33 sig_type=std_logic lab=load_p}
C {lab_pin.sym} 1520 120 0 1 {name=l34 sig_type=std_logic lab=cmi2}
C {lab_pin.sym} 1560 120 0 0 {name=l35 sig_type=std_logic lab=vss}
T {LVT top leaves MLBP about 0.13 V, enough to saturate it} 1600 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 120 0 0 {name=MLBN W=24 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 90 0 0 {name=l36 sig_type=std_logic lab=load_n}
C {lab_pin.sym} 2040 150 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 120 0 1 {name=l38 sig_type=std_logic lab=cmi2}
C {lab_pin.sym} 2040 120 0 0 {name=l39 sig_type=std_logic lab=vss}
T {matches MLBP} 2080 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 340 0 0 {name=MLTN W=24 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 310 0 0 {name=l40 sig_type=std_logic lab=v2n}
C {lab_pin.sym} 120 370 0 0 {name=l41 sig_type=std_logic lab=load_n}
C {lab_pin.sym} 80 340 0 1 {name=l42 sig_type=std_logic lab=cmi2}
C {lab_pin.sym} 120 340 0 0 {name=l43 sig_type=std_logic lab=vss}
T {matches MLTP} 160 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 580 340 0 0 {name=R2P W=0.35 L=146 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 580 310 0 0 {name=l44 sig_type=std_logic lab=v2p}
C {lab_pin.sym} 580 370 0 0 {name=l45 sig_type=std_logic lab=zero_p}
C {lab_pin.sym} 560 340 0 1 {name=l46 sig_type=std_logic lab=vss}
T {146 kOhm, half of R2} 640 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1060 340 0 0 {name=R2N W=0.35 L=146 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1060 310 0 0 {name=l47 sig_type=std_logic lab=zero_n}
C {lab_pin.sym} 1060 370 0 0 {name=l48 sig_type=std_logic lab=v2n}
C {lab_pin.sym} 1040 340 0 1 {name=l49 sig_type=std_logic lab=vss}
T {146 kOhm, half of R2} 1120 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 560 0 0 {name=CGP model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 530 0 0 {name=l54 sig_type=std_logic lab=zero_p}
C {lab_pin.sym} 100 590 0 0 {name=l55 sig_type=std_logic lab=vss}
T {1.8 pF to vss behind R2 compensates CMFB2 and adds 0.9 pF to the differential C2} 160 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 560 0 0 {name=CGN model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 580 530 0 0 {name=l56 sig_type=std_logic lab=zero_n}
C {lab_pin.sym} 580 590 0 0 {name=l57 sig_type=std_logic lab=vss}
T {matches CGP} 640 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 560 0 0 {name=MTC W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 530 0 0 {name=l58 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1080 590 0 0 {name=l59 sig_type=std_logic lab=cmfb_tail}
C {lab_pin.sym} 1040 560 0 1 {name=l60 sig_type=std_logic lab=pb_cmfb}
C {lab_pin.sym} 1080 560 0 0 {name=l61 sig_type=std_logic lab=vdda}
T {0.5 uA, one unit of pb_cmfb, shared by four degenerated inputs} 1120 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 560 0 0 {name=MC1 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1560 530 0 0 {name=l62 sig_type=std_logic lab=sense_p}
C {lab_pin.sym} 1560 590 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 560 0 1 {name=l64 sig_type=std_logic lab=v2p}
C {lab_pin.sym} 1560 560 0 0 {name=l65 sig_type=std_logic lab=vdda}
T {senses v2p} 1600 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2020 560 0 0 {name=MC2 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2040 530 0 0 {name=l66 sig_type=std_logic lab=sense_n}
C {lab_pin.sym} 2040 590 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 560 0 1 {name=l68 sig_type=std_logic lab=v2n}
C {lab_pin.sym} 2040 560 0 0 {name=l69 sig_type=std_logic lab=vdda}
T {senses v2n} 2080 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 780 0 0 {name=MC3 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 750 0 0 {name=l70 sig_type=std_logic lab=ref_p}
C {lab_pin.sym} 120 810 0 0 {name=l71 sig_type=std_logic lab=cmo2}
C {lab_pin.sym} 80 780 0 1 {name=l72 sig_type=std_logic lab=vcm2}
C {lab_pin.sym} 120 780 0 0 {name=l73 sig_type=std_logic lab=vdda}
T {reference side feeds the diode, so a high v2 CM raises cmo2} 160 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 780 0 0 {name=MC4 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 600 750 0 0 {name=l74 sig_type=std_logic lab=ref_n}
C {lab_pin.sym} 600 810 0 0 {name=l75 sig_type=std_logic lab=cmo2}
C {lab_pin.sym} 560 780 0 1 {name=l76 sig_type=std_logic lab=vcm2}
C {lab_pin.sym} 600 780 0 0 {name=l77 sig_type=std_logic lab=vdda}
T {matches MC3} 640 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1060 780 0 0 {name=RC1 W=0.35 L=430 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1060 750 0 0 {name=l78 sig_type=std_logic lab=sense_p}
C {lab_pin.sym} 1060 810 0 0 {name=l79 sig_type=std_logic lab=cmfb_tail}
C {lab_pin.sym} 1040 780 0 1 {name=l80 sig_type=std_logic lab=vdda}
T {430 kOhm per input cuts the CM shift from a 110 mV v2 difference to 4 mV} 1120 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1540 780 0 0 {name=RC2 W=0.35 L=430 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1540 750 0 0 {name=l81 sig_type=std_logic lab=sense_n}
C {lab_pin.sym} 1540 810 0 0 {name=l82 sig_type=std_logic lab=cmfb_tail}
C {lab_pin.sym} 1520 780 0 1 {name=l83 sig_type=std_logic lab=vdda}
T {matches RC1} 1600 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2020 780 0 0 {name=RC3 W=0.35 L=430 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2020 750 0 0 {name=l84 sig_type=std_logic lab=ref_p}
C {lab_pin.sym} 2020 810 0 0 {name=l85 sig_type=std_logic lab=cmfb_tail}
C {lab_pin.sym} 2000 780 0 1 {name=l86 sig_type=std_logic lab=vdda}
T {matches RC1} 2080 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 1000 0 0 {name=RC4 W=0.35 L=430 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 970 0 0 {name=l87 sig_type=std_logic lab=ref_n}
C {lab_pin.sym} 100 1030 0 0 {name=l88 sig_type=std_logic lab=cmfb_tail}
C {lab_pin.sym} 80 1000 0 1 {name=l89 sig_type=std_logic lab=vdda}
T {matches RC1} 160 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 1000 0 0 {name=MDB W=12 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 970 0 0 {name=l90 sig_type=std_logic lab=mid_diode}
C {lab_pin.sym} 600 1030 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 1000 0 1 {name=l92 sig_type=std_logic lab=cmo2}
C {lab_pin.sym} 600 1000 0 0 {name=l93 sig_type=std_logic lab=vss}
T {half of a load, 0.25 uA at balance} 640 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 1000 0 0 {name=MDT W=12 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1080 970 0 0 {name=l94 sig_type=std_logic lab=cmo2}
C {lab_pin.sym} 1080 1030 0 0 {name=l95 sig_type=std_logic lab=mid_diode}
C {lab_pin.sym} 1040 1000 0 1 {name=l96 sig_type=std_logic lab=cmo2}
C {lab_pin.sym} 1080 1000 0 0 {name=l97 sig_type=std_logic lab=vss}
T {half of a load top} 1120 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 1000 0 0 {name=MR W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 970 0 0 {name=l98 sig_type=std_logic lab=v2p}
C {lab_pin.sym} 1560 1030 0 0 {name=l99 sig_type=std_logic lab=v2n}
C {lab_pin.sym} 1520 1000 0 1 {name=l100 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1560 1000 0 0 {name=l101 sig_type=std_logic lab=vss}
T {differential reset} 1600 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 1000 0 0 {name=MIP W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 970 0 0 {name=l102 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2040 1030 0 0 {name=l103 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 2000 1000 0 1 {name=l104 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 2040 1000 0 0 {name=l105 sig_type=std_logic lab=vdda}
T {bias_en inverter on vdda, L=1 keeps the leak small while vccd is below vdda} 2080 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1220 0 0 {name=MIN W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1190 0 0 {name=l106 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 120 1250 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 1220 0 1 {name=l108 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 120 1220 0 0 {name=l109 sig_type=std_logic lab=vss}
T {long L in the power-down leak path} 160 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 1220 0 0 {name=MDP W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 1190 0 0 {name=l110 sig_type=std_logic lab=v2p}
C {lab_pin.sym} 600 1250 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 1220 0 1 {name=l112 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 600 1220 0 0 {name=l113 sig_type=std_logic lab=vss}
T {power-down pull-down} 640 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 1220 0 0 {name=MDN W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 1190 0 0 {name=l114 sig_type=std_logic lab=v2n}
C {lab_pin.sym} 1080 1250 0 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 1220 0 1 {name=l116 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1080 1220 0 0 {name=l117 sig_type=std_logic lab=vss}
T {power-down pull-down} 1120 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 1220 0 0 {name=MDC W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 1190 0 0 {name=l118 sig_type=std_logic lab=cmi2}
C {lab_pin.sym} 1560 1250 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1220 0 1 {name=l120 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1560 1220 0 0 {name=l121 sig_type=std_logic lab=vss}
T {power-down pull-down} 1600 1200 0 0 0.2 0.2 {}
C {capa.sym} 2020 1220 0 0 {name=CWv2p m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2020 1190 0 0 {name=l122 sig_type=std_logic lab=v2p}
C {lab_pin.sym} 2020 1250 0 0 {name=l123 sig_type=std_logic lab=vss}
T {wire load estimate, remove once drawn} 2080 1200 0 0 0.2 0.2 {}
C {capa.sym} 100 1440 0 0 {name=CWv2n m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 100 1410 0 0 {name=l124 sig_type=std_logic lab=v2n}
C {lab_pin.sym} 100 1470 0 0 {name=l125 sig_type=std_logic lab=vss}
T {wire load estimate, remove once drawn} 160 1420 0 0 0.2 0.2 {}
C {capa.sym} 580 1440 0 0 {name=CWcmi2 m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 580 1410 0 0 {name=l126 sig_type=std_logic lab=cmi2}
C {lab_pin.sym} 580 1470 0 0 {name=l127 sig_type=std_logic lab=vss}
T {wire load estimate, remove once drawn} 640 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 1440 0 0 {name=MCLP W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 1410 0 0 {name=l128 sig_type=std_logic lab=v2p}
C {lab_pin.sym} 1080 1470 0 0 {name=l129 sig_type=std_logic lab=v2n}
C {lab_pin.sym} 1040 1440 0 1 {name=l130 sig_type=std_logic lab=v2p}
C {lab_pin.sym} 1080 1440 0 0 {name=l131 sig_type=std_logic lab=vss}
T {overload clamp, off within the normal v2 swing, 0.5 uA at 0.57 V (ff_hot) to 0.70 V (ss_cold)} 1120 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 1440 0 0 {name=MCLN W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 1410 0 0 {name=l132 sig_type=std_logic lab=v2n}
C {lab_pin.sym} 1560 1470 0 0 {name=l133 sig_type=std_logic lab=v2p}
C {lab_pin.sym} 1520 1440 0 1 {name=l134 sig_type=std_logic lab=v2n}
C {lab_pin.sym} 1560 1440 0 0 {name=l135 sig_type=std_logic lab=vss}
T {anti-parallel to MCLP} 1600 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1660 0 0 {name=C2A1 model=cap_mim_m3_1 W=30 L=17.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 1630 0 0 {name=l136 sig_type=std_logic lab=zero_p}
C {lab_pin.sym} 100 1690 0 0 {name=l137 sig_type=std_logic lab=zero_n}
T {floating C2 in units that the MIM generator draws (30 um at most): each 32 x 32 half becomes two 30 x 17.07 units of the same area, one instance each for its own mismatch draw} 160 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 1660 0 0 {name=C2B1 model=cap_mim_m3_1 W=30 L=17.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 580 1630 0 0 {name=l138 sig_type=std_logic lab=zero_n}
C {lab_pin.sym} 580 1690 0 0 {name=l139 sig_type=std_logic lab=zero_p}
T {anti-parallel units even the plate parasitics; drawn A B B A in one 30 um column} 640 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 1660 0 0 {name=C2B2 model=cap_mim_m3_1 W=30 L=17.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 1060 1630 0 0 {name=l140 sig_type=std_logic lab=zero_n}
C {lab_pin.sym} 1060 1690 0 0 {name=l141 sig_type=std_logic lab=zero_p}
T {matches C2B1} 1120 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 1660 0 0 {name=C2A2 model=cap_mim_m3_1 W=30 L=17.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 1540 1630 0 0 {name=l142 sig_type=std_logic lab=zero_p}
C {lab_pin.sym} 1540 1690 0 0 {name=l143 sig_type=std_logic lab=zero_n}
T {matches C2A1} 1600 1640 0 0 0.2 0.2 {}
