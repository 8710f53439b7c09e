v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {quantizer} -300 -500 0 0 0.5 0.5 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=vdda}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -360 0 0 {name=p3 lab=v2p}
C {ipin.sym} -300 -340 0 0 {name=p4 lab=v2n}
C {ipin.sym} -300 -320 0 0 {name=p5 lab=cmp_clk}
C {ipin.sym} -300 -300 0 0 {name=p6 lab=rst}
C {opin.sym} -300 -280 0 0 {name=p7 lab=dp}
C {opin.sym} -300 -260 0 0 {name=p8 lab=dn}
C {opin.sym} -300 -240 0 0 {name=p9 lab=q}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=MCP W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -130 0 0 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 120 -70 0 0 {name=l2 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 80 -100 0 1 {name=l3 sig_type=std_logic lab=cmp_clk}
C {lab_pin.sym} 120 -100 0 0 {name=l4 sig_type=std_logic lab=vdda}
T {L=0.5 keeps the leak small when vccd is below vdda} 160 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 -100 0 0 {name=MCN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 -130 0 0 {name=l5 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 600 -70 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 -100 0 1 {name=l7 sig_type=std_logic lab=cmp_clk}
C {lab_pin.sym} 600 -100 0 0 {name=l8 sig_type=std_logic lab=vss}
T {clock inverter} 640 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -100 0 0 {name=MT W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 -130 0 0 {name=l9 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1080 -70 0 0 {name=l10 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1040 -100 0 1 {name=l11 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 1080 -100 0 0 {name=l12 sig_type=std_logic lab=vdda}
T {L=1 holds the hot leakage in preset to picoamps} 1120 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -100 0 0 {name=M1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 -130 0 0 {name=l13 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1560 -70 0 0 {name=l14 sig_type=std_logic lab=node_p}
C {lab_pin.sym} 1520 -100 0 1 {name=l15 sig_type=std_logic lab=v2n}
C {lab_pin.sym} 1560 -100 0 0 {name=l16 sig_type=std_logic lab=vdda}
T {v2n side wins when v2p > v2n} 1600 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 -100 0 0 {name=M2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 -130 0 0 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2040 -70 0 0 {name=l18 sig_type=std_logic lab=node_n}
C {lab_pin.sym} 2000 -100 0 1 {name=l19 sig_type=std_logic lab=v2p}
C {lab_pin.sym} 2040 -100 0 0 {name=l20 sig_type=std_logic lab=vdda}
T {matches M1} 2080 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 120 0 0 {name=M3 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 90 0 0 {name=l21 sig_type=std_logic lab=node_p}
C {lab_pin.sym} 120 150 0 0 {name=l22 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 80 120 0 1 {name=l23 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 120 120 0 0 {name=l24 sig_type=std_logic lab=vdda}
T {cross-coupled PMOS} 160 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 580 120 0 0 {name=M4 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 90 0 0 {name=l25 sig_type=std_logic lab=node_n}
C {lab_pin.sym} 600 150 0 0 {name=l26 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 560 120 0 1 {name=l27 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 600 120 0 0 {name=l28 sig_type=std_logic lab=vdda}
T {matches M3} 640 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 120 0 0 {name=M5 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 90 0 0 {name=l29 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1080 150 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 120 0 1 {name=l31 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1080 120 0 0 {name=l32 sig_type=std_logic lab=vss}
T {cross-coupled NMOS} 1120 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 120 0 0 {name=M6 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 90 0 0 {name=l33 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1560 150 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 120 0 1 {name=l35 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1560 120 0 0 {name=l36 sig_type=std_logic lab=vss}
T {matches M5} 1600 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 120 0 0 {name=MR1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 90 0 0 {name=l37 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 2040 150 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 120 0 1 {name=l39 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 2040 120 0 0 {name=l40 sig_type=std_logic lab=vss}
T {reset low while cmp_clk is low} 2080 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 340 0 0 {name=MR2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 310 0 0 {name=l41 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 120 370 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 340 0 1 {name=l43 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 120 340 0 0 {name=l44 sig_type=std_logic lab=vss}
T {reset low} 160 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 340 0 0 {name=MR3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 310 0 0 {name=l45 sig_type=std_logic lab=node_p}
C {lab_pin.sym} 600 370 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 340 0 1 {name=l47 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 600 340 0 0 {name=l48 sig_type=std_logic lab=vss}
T {reset low} 640 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 340 0 0 {name=MR4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 310 0 0 {name=l49 sig_type=std_logic lab=node_n}
C {lab_pin.sym} 1080 370 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 340 0 1 {name=l51 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 1080 340 0 0 {name=l52 sig_type=std_logic lab=vss}
T {reset low} 1120 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 340 0 0 {name=MA1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 310 0 0 {name=l53 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1560 370 0 0 {name=l54 sig_type=std_logic lab=stack_a1}
C {lab_pin.sym} 1520 340 0 1 {name=l55 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1560 340 0 0 {name=l56 sig_type=std_logic lab=vdda}
T {NOR3 giving latch_qb, set side} 1600 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 340 0 0 {name=MA2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 310 0 0 {name=l57 sig_type=std_logic lab=stack_a1}
C {lab_pin.sym} 2040 370 0 0 {name=l58 sig_type=std_logic lab=stack_a2}
C {lab_pin.sym} 2000 340 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 340 0 0 {name=l60 sig_type=std_logic lab=vdda}
T {grounded input matches the rst input of the other NOR} 2080 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 560 0 0 {name=MA3 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 530 0 0 {name=l61 sig_type=std_logic lab=stack_a2}
C {lab_pin.sym} 120 590 0 0 {name=l62 sig_type=std_logic lab=latch_qb}
C {lab_pin.sym} 80 560 0 1 {name=l63 sig_type=std_logic lab=latch_q}
C {lab_pin.sym} 120 560 0 0 {name=l64 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 580 560 0 0 {name=MA4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 530 0 0 {name=l65 sig_type=std_logic lab=latch_qb}
C {lab_pin.sym} 600 590 0 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 560 0 1 {name=l67 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 600 560 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1060 560 0 0 {name=MA5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 530 0 0 {name=l69 sig_type=std_logic lab=latch_qb}
C {lab_pin.sym} 1080 590 0 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 560 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 560 0 0 {name=l72 sig_type=std_logic lab=vss}
T {off, matches MB5} 1120 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 560 0 0 {name=MA6 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 530 0 0 {name=l73 sig_type=std_logic lab=latch_qb}
C {lab_pin.sym} 1560 590 0 0 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 560 0 1 {name=l75 sig_type=std_logic lab=latch_q}
C {lab_pin.sym} 1560 560 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2020 560 0 0 {name=MB1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 530 0 0 {name=l77 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2040 590 0 0 {name=l78 sig_type=std_logic lab=stack_b1}
C {lab_pin.sym} 2000 560 0 1 {name=l79 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 2040 560 0 0 {name=l80 sig_type=std_logic lab=vdda}
T {NOR3 giving latch_q, reset side} 2080 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 780 0 0 {name=MB2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 750 0 0 {name=l81 sig_type=std_logic lab=stack_b1}
C {lab_pin.sym} 120 810 0 0 {name=l82 sig_type=std_logic lab=stack_b2}
C {lab_pin.sym} 80 780 0 1 {name=l83 sig_type=std_logic lab=rst}
C {lab_pin.sym} 120 780 0 0 {name=l84 sig_type=std_logic lab=vdda}
T {rst presets q = 0} 160 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 580 780 0 0 {name=MB3 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 750 0 0 {name=l85 sig_type=std_logic lab=stack_b2}
C {lab_pin.sym} 600 810 0 0 {name=l86 sig_type=std_logic lab=latch_q}
C {lab_pin.sym} 560 780 0 1 {name=l87 sig_type=std_logic lab=latch_qb}
C {lab_pin.sym} 600 780 0 0 {name=l88 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1060 780 0 0 {name=MB4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 750 0 0 {name=l89 sig_type=std_logic lab=latch_q}
C {lab_pin.sym} 1080 810 0 0 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 780 0 1 {name=l91 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1080 780 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1540 780 0 0 {name=MB5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 750 0 0 {name=l93 sig_type=std_logic lab=latch_q}
C {lab_pin.sym} 1560 810 0 0 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 780 0 1 {name=l95 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1560 780 0 0 {name=l96 sig_type=std_logic lab=vss}
T {preset pull-down} 1600 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 780 0 0 {name=MB6 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 750 0 0 {name=l97 sig_type=std_logic lab=latch_q}
C {lab_pin.sym} 2040 810 0 0 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 780 0 1 {name=l99 sig_type=std_logic lab=latch_qb}
C {lab_pin.sym} 2040 780 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 1000 0 0 {name=MDAP W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 970 0 0 {name=l101 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 120 1030 0 0 {name=l102 sig_type=std_logic lab=delay_drive}
C {lab_pin.sym} 80 1000 0 1 {name=l103 sig_type=std_logic lab=cmp_clk}
C {lab_pin.sym} 120 1000 0 0 {name=l104 sig_type=std_logic lab=vdda}
T {retiming delay, own inverter so RDLY does not load clk_b} 160 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 1000 0 0 {name=MDAN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 970 0 0 {name=l105 sig_type=std_logic lab=delay_drive}
C {lab_pin.sym} 600 1030 0 0 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 1000 0 1 {name=l107 sig_type=std_logic lab=cmp_clk}
C {lab_pin.sym} 600 1000 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1060 1000 0 0 {name=RDLY W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1060 970 0 0 {name=l109 sig_type=std_logic lab=delay_drive}
C {lab_pin.sym} 1060 1030 0 0 {name=l110 sig_type=std_logic lab=delay_rc}
C {lab_pin.sym} 1040 1000 0 1 {name=l111 sig_type=std_logic lab=vss}
T {200 kOhm, with CDLY about 15 ns at ss_cold} 1120 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 1000 0 0 {name=CDLY model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1540 970 0 0 {name=l112 sig_type=std_logic lab=delay_rc}
C {lab_pin.sym} 1540 1030 0 0 {name=l113 sig_type=std_logic lab=vss}
T {50 fF, small to keep its charge current near 0.1 uA} 1600 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 1000 0 0 {name=MDBP W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 970 0 0 {name=l114 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2040 1030 0 0 {name=l115 sig_type=std_logic lab=delay_sharp}
C {lab_pin.sym} 2000 1000 0 1 {name=l116 sig_type=std_logic lab=delay_rc}
C {lab_pin.sym} 2040 1000 0 0 {name=l117 sig_type=std_logic lab=vdda}
T {L=1 limits crowbar current on the slow RC edge} 2080 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1220 0 0 {name=MDBN W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1190 0 0 {name=l118 sig_type=std_logic lab=delay_sharp}
C {lab_pin.sym} 120 1250 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 1220 0 1 {name=l120 sig_type=std_logic lab=delay_rc}
C {lab_pin.sym} 120 1220 0 0 {name=l121 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 580 1220 0 0 {name=MDCP W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 1190 0 0 {name=l122 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 600 1250 0 0 {name=l123 sig_type=std_logic lab=retime_b}
C {lab_pin.sym} 560 1220 0 1 {name=l124 sig_type=std_logic lab=delay_sharp}
C {lab_pin.sym} 600 1220 0 0 {name=l125 sig_type=std_logic lab=vdda}
T {register clock, sized like the comparator's} 640 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 1220 0 0 {name=MDCN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 1190 0 0 {name=l126 sig_type=std_logic lab=retime_b}
C {lab_pin.sym} 1080 1250 0 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 1220 0 1 {name=l128 sig_type=std_logic lab=delay_sharp}
C {lab_pin.sym} 1080 1220 0 0 {name=l129 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1540 1220 0 0 {name=MRT W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 1190 0 0 {name=l130 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1560 1250 0 0 {name=l131 sig_type=std_logic lab=reg_tail}
C {lab_pin.sym} 1520 1220 0 1 {name=l132 sig_type=std_logic lab=retime_b}
C {lab_pin.sym} 1560 1220 0 0 {name=l133 sig_type=std_logic lab=vdda}
T {register: StrongARM on the SR latch, tail W=2 for speed} 1600 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 1220 0 0 {name=MR1P W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 1190 0 0 {name=l134 sig_type=std_logic lab=reg_tail}
C {lab_pin.sym} 2040 1250 0 0 {name=l135 sig_type=std_logic lab=reg_node_p}
C {lab_pin.sym} 2000 1220 0 1 {name=l136 sig_type=std_logic lab=latch_qb}
C {lab_pin.sym} 2040 1220 0 0 {name=l137 sig_type=std_logic lab=vdda}
T {latch_qb low samples a 1} 2080 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1440 0 0 {name=MR2P W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1410 0 0 {name=l138 sig_type=std_logic lab=reg_tail}
C {lab_pin.sym} 120 1470 0 0 {name=l139 sig_type=std_logic lab=reg_node_n}
C {lab_pin.sym} 80 1440 0 1 {name=l140 sig_type=std_logic lab=latch_q}
C {lab_pin.sym} 120 1440 0 0 {name=l141 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 580 1440 0 0 {name=MR3P W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 1410 0 0 {name=l142 sig_type=std_logic lab=reg_node_p}
C {lab_pin.sym} 600 1470 0 0 {name=l143 sig_type=std_logic lab=reg_out_p}
C {lab_pin.sym} 560 1440 0 1 {name=l144 sig_type=std_logic lab=reg_out_n}
C {lab_pin.sym} 600 1440 0 0 {name=l145 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1060 1440 0 0 {name=MR4P W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 1410 0 0 {name=l146 sig_type=std_logic lab=reg_node_n}
C {lab_pin.sym} 1080 1470 0 0 {name=l147 sig_type=std_logic lab=reg_out_n}
C {lab_pin.sym} 1040 1440 0 1 {name=l148 sig_type=std_logic lab=reg_out_p}
C {lab_pin.sym} 1080 1440 0 0 {name=l149 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1540 1440 0 0 {name=MR5N W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 1410 0 0 {name=l150 sig_type=std_logic lab=reg_out_p}
C {lab_pin.sym} 1560 1470 0 0 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1440 0 1 {name=l152 sig_type=std_logic lab=reg_out_n}
C {lab_pin.sym} 1560 1440 0 0 {name=l153 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2020 1440 0 0 {name=MR6N W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 1410 0 0 {name=l154 sig_type=std_logic lab=reg_out_n}
C {lab_pin.sym} 2040 1470 0 0 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 1440 0 1 {name=l156 sig_type=std_logic lab=reg_out_p}
C {lab_pin.sym} 2040 1440 0 0 {name=l157 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 1660 0 0 {name=MRR1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1630 0 0 {name=l158 sig_type=std_logic lab=reg_out_p}
C {lab_pin.sym} 120 1690 0 0 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 1660 0 1 {name=l160 sig_type=std_logic lab=retime_b}
C {lab_pin.sym} 120 1660 0 0 {name=l161 sig_type=std_logic lab=vss}
T {reset low until the retiming edge} 160 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 1660 0 0 {name=MRR2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 1630 0 0 {name=l162 sig_type=std_logic lab=reg_out_n}
C {lab_pin.sym} 600 1690 0 0 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 1660 0 1 {name=l164 sig_type=std_logic lab=retime_b}
C {lab_pin.sym} 600 1660 0 0 {name=l165 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1060 1660 0 0 {name=MRR3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 1630 0 0 {name=l166 sig_type=std_logic lab=reg_node_p}
C {lab_pin.sym} 1080 1690 0 0 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 1660 0 1 {name=l168 sig_type=std_logic lab=retime_b}
C {lab_pin.sym} 1080 1660 0 0 {name=l169 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1540 1660 0 0 {name=MRR4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 1630 0 0 {name=l170 sig_type=std_logic lab=reg_node_n}
C {lab_pin.sym} 1560 1690 0 0 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1660 0 1 {name=l172 sig_type=std_logic lab=retime_b}
C {lab_pin.sym} 1560 1660 0 0 {name=l173 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2020 1660 0 0 {name=MRS W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 1630 0 0 {name=l174 sig_type=std_logic lab=reg_out_p}
C {lab_pin.sym} 2040 1690 0 0 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 1660 0 1 {name=l176 sig_type=std_logic lab=rst}
C {lab_pin.sym} 2040 1660 0 0 {name=l177 sig_type=std_logic lab=vss}
T {holds the register at 0 under rst even if clocked} 2080 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1880 0 0 {name=MRSX W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1850 0 0 {name=l178 sig_type=std_logic lab=reg_out_n}
C {lab_pin.sym} 120 1910 0 0 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 1880 0 1 {name=l180 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 1880 0 0 {name=l181 sig_type=std_logic lab=vss}
T {off, matches MRS} 160 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 580 1880 0 0 {name=MC1 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 1850 0 0 {name=l182 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 600 1910 0 0 {name=l183 sig_type=std_logic lab=stack_c1}
C {lab_pin.sym} 560 1880 0 1 {name=l184 sig_type=std_logic lab=reg_out_p}
C {lab_pin.sym} 600 1880 0 0 {name=l185 sig_type=std_logic lab=vdda}
T {NOR3 giving reg_qb, W=2 stack halves the rise of the last DAC gate} 640 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 1880 0 0 {name=MC2 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 1850 0 0 {name=l186 sig_type=std_logic lab=stack_c1}
C {lab_pin.sym} 1080 1910 0 0 {name=l187 sig_type=std_logic lab=stack_c2}
C {lab_pin.sym} 1040 1880 0 1 {name=l188 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 1880 0 0 {name=l189 sig_type=std_logic lab=vdda}
T {grounded input matches the rst input of the other NOR} 1120 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 1880 0 0 {name=MC3 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 1850 0 0 {name=l190 sig_type=std_logic lab=stack_c2}
C {lab_pin.sym} 1560 1910 0 0 {name=l191 sig_type=std_logic lab=reg_qb}
C {lab_pin.sym} 1520 1880 0 1 {name=l192 sig_type=std_logic lab=reg_q}
C {lab_pin.sym} 1560 1880 0 0 {name=l193 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2020 1880 0 0 {name=MC4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 1850 0 0 {name=l194 sig_type=std_logic lab=reg_qb}
C {lab_pin.sym} 2040 1910 0 0 {name=l195 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 1880 0 1 {name=l196 sig_type=std_logic lab=reg_out_p}
C {lab_pin.sym} 2040 1880 0 0 {name=l197 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 2100 0 0 {name=MC5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2070 0 0 {name=l198 sig_type=std_logic lab=reg_qb}
C {lab_pin.sym} 120 2130 0 0 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 2100 0 1 {name=l200 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 2100 0 0 {name=l201 sig_type=std_logic lab=vss}
T {off, matches MD5} 160 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 2100 0 0 {name=MC6 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 2070 0 0 {name=l202 sig_type=std_logic lab=reg_qb}
C {lab_pin.sym} 600 2130 0 0 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 2100 0 1 {name=l204 sig_type=std_logic lab=reg_q}
C {lab_pin.sym} 600 2100 0 0 {name=l205 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1060 2100 0 0 {name=MD1 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 2070 0 0 {name=l206 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1080 2130 0 0 {name=l207 sig_type=std_logic lab=stack_d1}
C {lab_pin.sym} 1040 2100 0 1 {name=l208 sig_type=std_logic lab=reg_out_n}
C {lab_pin.sym} 1080 2100 0 0 {name=l209 sig_type=std_logic lab=vdda}
T {NOR3 giving reg_q, reset side} 1120 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 2100 0 0 {name=MD2 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 2070 0 0 {name=l210 sig_type=std_logic lab=stack_d1}
C {lab_pin.sym} 1560 2130 0 0 {name=l211 sig_type=std_logic lab=stack_d2}
C {lab_pin.sym} 1520 2100 0 1 {name=l212 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1560 2100 0 0 {name=l213 sig_type=std_logic lab=vdda}
T {rst presets q = 0 whatever the clock} 1600 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 2100 0 0 {name=MD3 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 2070 0 0 {name=l214 sig_type=std_logic lab=stack_d2}
C {lab_pin.sym} 2040 2130 0 0 {name=l215 sig_type=std_logic lab=reg_q}
C {lab_pin.sym} 2000 2100 0 1 {name=l216 sig_type=std_logic lab=reg_qb}
C {lab_pin.sym} 2040 2100 0 0 {name=l217 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 100 2320 0 0 {name=MD4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2290 0 0 {name=l218 sig_type=std_logic lab=reg_q}
C {lab_pin.sym} 120 2350 0 0 {name=l219 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 2320 0 1 {name=l220 sig_type=std_logic lab=reg_out_n}
C {lab_pin.sym} 120 2320 0 0 {name=l221 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 580 2320 0 0 {name=MD5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 2290 0 0 {name=l222 sig_type=std_logic lab=reg_q}
C {lab_pin.sym} 600 2350 0 0 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 2320 0 1 {name=l224 sig_type=std_logic lab=rst}
C {lab_pin.sym} 600 2320 0 0 {name=l225 sig_type=std_logic lab=vss}
T {preset pull-down} 640 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 2320 0 0 {name=MD6 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 2290 0 0 {name=l226 sig_type=std_logic lab=reg_q}
C {lab_pin.sym} 1080 2350 0 0 {name=l227 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 2320 0 1 {name=l228 sig_type=std_logic lab=reg_qb}
C {lab_pin.sym} 1080 2320 0 0 {name=l229 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1540 2320 0 0 {name=MDPP W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 2290 0 0 {name=l230 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1560 2350 0 0 {name=l231 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1520 2320 0 1 {name=l232 sig_type=std_logic lab=reg_qb}
C {lab_pin.sym} 1560 2320 0 0 {name=l233 sig_type=std_logic lab=vdda}
T {dp driver, one stage from the register like dn} 1600 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 2320 0 0 {name=MDPN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 2290 0 0 {name=l234 sig_type=std_logic lab=dp}
C {lab_pin.sym} 2040 2350 0 0 {name=l235 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 2320 0 1 {name=l236 sig_type=std_logic lab=reg_qb}
C {lab_pin.sym} 2040 2320 0 0 {name=l237 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 2540 0 0 {name=MDNP W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2510 0 0 {name=l238 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 120 2570 0 0 {name=l239 sig_type=std_logic lab=dn}
C {lab_pin.sym} 80 2540 0 1 {name=l240 sig_type=std_logic lab=reg_q}
C {lab_pin.sym} 120 2540 0 0 {name=l241 sig_type=std_logic lab=vdda}
T {dn driver} 160 2520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 2540 0 0 {name=MDNN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 2510 0 0 {name=l242 sig_type=std_logic lab=dn}
C {lab_pin.sym} 600 2570 0 0 {name=l243 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 2540 0 1 {name=l244 sig_type=std_logic lab=reg_q}
C {lab_pin.sym} 600 2540 0 0 {name=l245 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1060 2540 0 0 {name=MQP W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 2510 0 0 {name=l246 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1080 2570 0 0 {name=l247 sig_type=std_logic lab=q}
C {lab_pin.sym} 1040 2540 0 1 {name=l248 sig_type=std_logic lab=reg_qb}
C {lab_pin.sym} 1080 2540 0 0 {name=l249 sig_type=std_logic lab=vdda}
T {stream driver, from the register that drives the DAC} 1120 2520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 2540 0 0 {name=MQN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 2510 0 0 {name=l250 sig_type=std_logic lab=q}
C {lab_pin.sym} 1560 2570 0 0 {name=l251 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 2540 0 1 {name=l252 sig_type=std_logic lab=reg_qb}
C {lab_pin.sym} 1560 2540 0 0 {name=l253 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2020 2540 0 0 {name=MXP W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 2510 0 0 {name=l254 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2040 2570 0 0 {name=l255 sig_type=std_logic lab=balance}
C {lab_pin.sym} 2000 2540 0 1 {name=l256 sig_type=std_logic lab=reg_q}
C {lab_pin.sym} 2040 2540 0 0 {name=l257 sig_type=std_logic lab=vdda}
T {dummy inverter, loads reg_q like the q driver loads reg_qb} 2080 2520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2760 0 0 {name=MXN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2730 0 0 {name=l258 sig_type=std_logic lab=balance}
C {lab_pin.sym} 120 2790 0 0 {name=l259 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 2760 0 1 {name=l260 sig_type=std_logic lab=reg_q}
C {lab_pin.sym} 120 2760 0 0 {name=l261 sig_type=std_logic lab=vss}
C {capa.sym} 580 2760 0 0 {name=CWdp m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 580 2730 0 0 {name=l262 sig_type=std_logic lab=dp}
C {lab_pin.sym} 580 2790 0 0 {name=l263 sig_type=std_logic lab=vss}
T {wire load estimate, remove once drawn} 640 2740 0 0 0.2 0.2 {}
C {capa.sym} 1060 2760 0 0 {name=CWdn m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1060 2730 0 0 {name=l264 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1060 2790 0 0 {name=l265 sig_type=std_logic lab=vss}
T {wire load estimate, remove once drawn} 1120 2740 0 0 0.2 0.2 {}
C {capa.sym} 1540 2760 0 0 {name=CWq m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1540 2730 0 0 {name=l266 sig_type=std_logic lab=q}
C {lab_pin.sym} 1540 2790 0 0 {name=l267 sig_type=std_logic lab=vss}
T {wire load estimate, remove once drawn} 1600 2740 0 0 0.2 0.2 {}
C {capa.sym} 2020 2760 0 0 {name=CWret m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2020 2730 0 0 {name=l268 sig_type=std_logic lab=retime_b}
C {lab_pin.sym} 2020 2790 0 0 {name=l269 sig_type=std_logic lab=vss}
T {wire load estimate, remove once drawn} 2080 2740 0 0 0.2 0.2 {}
