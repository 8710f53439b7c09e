v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac} -300 -400 0 0 0.5 0.5 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=vss}
C {iopin.sym} -300 -280 0 0 {name=p2 lab=v1p}
C {iopin.sym} -300 -260 0 0 {name=p3 lab=v1n}
C {ipin.sym} -300 -240 0 0 {name=p4 lab=dp}
C {ipin.sym} -300 -220 0 0 {name=p5 lab=dn}
C {ipin.sym} -300 -200 0 0 {name=p6 lab=nb_dac}
C {ipin.sym} -300 -180 0 0 {name=p7 lab=range}
C {sky130_fd_pr/nfet_01v8.sym} 520 -200 0 0 {name=MSWP W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -230 0 0 {name=l5 sig_type=std_logic lab=v1p}
C {lab_pin.sym} 500 -200 0 1 {name=l6 sig_type=std_logic lab=dp}
C {lab_pin.sym} 540 -170 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 540 -200 0 0 {name=l8 sig_type=std_logic lab=vss}
T {matched switches, small for charge injection} 580 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 -200 0 0 {name=MSWN W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 -230 0 0 {name=l9 sig_type=std_logic lab=v1n}
C {lab_pin.sym} 920 -200 0 1 {name=l10 sig_type=std_logic lab=dn}
C {lab_pin.sym} 960 -170 0 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 960 -200 0 0 {name=l12 sig_type=std_logic lab=vss}
C {capa.sym} 1360 -200 0 0 {name=CWtail m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1360 -230 0 0 {name=l13 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1360 -170 0 0 {name=l14 sig_type=std_logic lab=vss}
T {wire load estimate, remove once drawn} 1420 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -350 0 0 {name=MSC W=16 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -380 0 0 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 120 -320 0 0 {name=l16 sig_type=std_logic lab=sinkm}
C {lab_pin.sym} 80 -350 0 1 {name=l17 sig_type=std_logic lab=nb_dac}
C {lab_pin.sym} 120 -350 0 0 {name=l18 sig_type=std_logic lab=vss}
T {shared LVT cascode on nb_dac, raises the sink to about 230 MOhm at tt; weak inversion leaves the units about 0.18 V} 160 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 40 0 0 {name=MSR W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 10 0 0 {name=l104 sig_type=std_logic lab=sinkm}
C {lab_pin.sym} 500 40 0 1 {name=l105 sig_type=std_logic lab=range}
C {lab_pin.sym} 540 70 0 0 {name=l106 sig_type=std_logic lab=sinkr}
C {lab_pin.sym} 540 40 0 0 {name=l107 sig_type=std_logic lab=vss}
T {drain switch, so no node floats with range low; under 1 mV at 0.375 uA} 580 20 0 0 0.2 0.2 {}
T {four units of 0.375 uA, three W=1.5 L=20 each: 1.5 uA at about 0.11 V Vov, which leaves room for RS} 160 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 940 220 0 0 {name=RS W=0.35 L=62.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 940 190 0 0 {name=l1115 sig_type=std_logic lab=sinks}
C {lab_pin.sym} 940 250 0 0 {name=l1116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 220 0 1 {name=l1117 sig_type=std_logic lab=vss}
T {62.5k, 0.09 V: halves the noise current of the units; 6 % under two thirds of RN4, so the sink keeps the 1.46 uA of the first release} 1000 200 0 0 0.2 0.2 {}
T {fifth unit on its own drain switch, 25 % more with range high} 160 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 940 400 0 0 {name=RSR W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 940 370 0 0 {name=l1126 sig_type=std_logic lab=sinkrs}
C {lab_pin.sym} 940 430 0 0 {name=l1127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 400 0 1 {name=l1128 sig_type=std_logic lab=vss}
T {four times RS} 1000 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 220 0 0 {name=MSINKU W=1.5 L=20 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 190 0 0 {name=l7163 sig_type=std_logic lab=sinkm}
C {lab_pin.sym} 80 220 0 1 {name=l7164 sig_type=std_logic lab=nb_dac}
C {lab_pin.sym} 120 250 0 0 {name=l7165 sig_type=std_logic lab=sinks}
C {lab_pin.sym} 120 220 0 0 {name=l7166 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 400 0 0 {name=MSINKRU W=1.5 L=20 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 370 0 0 {name=l7167 sig_type=std_logic lab=sinkr}
C {lab_pin.sym} 80 400 0 1 {name=l7168 sig_type=std_logic lab=nb_dac}
C {lab_pin.sym} 120 430 0 0 {name=l7169 sig_type=std_logic lab=sinkrs}
C {lab_pin.sym} 120 400 0 0 {name=l7170 sig_type=std_logic lab=vss}
