v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=pinp lab=inp}
C {ipin.sym} -400 -560 0 0 {name=pinn lab=inn}
C {ipin.sym} -400 -520 0 0 {name=pclk lab=clk}
C {ipin.sym} -400 -480 0 0 {name=penable lab=enable}
C {opin.sym} -400 -440 0 0 {name=pq lab=q}
C {iopin.sym} -400 -400 0 0 {name=pvdd lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=pvss lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -270 0 0 {name=p1 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -20 -300 0 1 {name=p2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 -330 0 0 {name=p3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -300 0 0 {name=p4 sig_type=std_logic lab=vdd}
T {nand pull-up, drives the pMOS tail} 90 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -120 0 0 {name=p5 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -20 -150 0 1 {name=p6 sig_type=std_logic lab=enable}
C {lab_pin.sym} 20 -180 0 0 {name=p7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -150 0 0 {name=p8 sig_type=std_logic lab=vdd}
T {nand pull-up} 90 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M3 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=p9 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -20 0 0 1 {name=p10 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=p11 sig_type=std_logic lab=stack}
C {lab_pin.sym} 20 0 0 0 {name=p12 sig_type=std_logic lab=vss}
T {series pair at twice width} 90 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=M4 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=p13 sig_type=std_logic lab=stack}
C {lab_pin.sym} -20 150 0 1 {name=p14 sig_type=std_logic lab=enable}
C {lab_pin.sym} 20 180 0 0 {name=p15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 150 0 0 {name=p16 sig_type=std_logic lab=vss}
T {series pair at twice width} 90 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M5 W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=p17 sig_type=std_logic lab=clkg}
C {lab_pin.sym} -20 300 0 1 {name=p18 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 20 270 0 0 {name=p19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=p20 sig_type=std_logic lab=vdd}
T {drives the tail and both precharge gates} 90 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=M6 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 420 0 0 {name=p21 sig_type=std_logic lab=clkg}
C {lab_pin.sym} -20 450 0 1 {name=p22 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 20 480 0 0 {name=p23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 450 0 0 {name=p24 sig_type=std_logic lab=vss}
T {half the pull-up width} 90 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 450 0 0 {name=M7 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 420 0 0 {name=p25 sig_type=std_logic lab=tail}
C {lab_pin.sym} 580 450 0 1 {name=p26 sig_type=std_logic lab=clkg}
C {lab_pin.sym} 620 480 0 0 {name=p27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 450 0 0 {name=p28 sig_type=std_logic lab=vss}
T {narrow so fn and fp integrate for about 0.5 ns with their drawn wiring, which sets the noise} 690 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 300 0 0 {name=M8 W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=p29 sig_type=std_logic lab=sourcep}
C {lab_pin.sym} 580 300 0 1 {name=p30 sig_type=std_logic lab=fp}
C {lab_pin.sym} 620 330 0 0 {name=p31 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 300 0 0 {name=p32 sig_type=std_logic lab=vss}
T {lvt so it stays on until the control pair engages, two fingers sharing one drain strip, AABB} 690 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 300 0 0 {name=M9 W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=p33 sig_type=std_logic lab=sourcen}
C {lab_pin.sym} 980 300 0 1 {name=p34 sig_type=std_logic lab=fn}
C {lab_pin.sym} 1020 330 0 0 {name=p35 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1020 300 0 0 {name=p36 sig_type=std_logic lab=vss}
T {lvt so it stays on until the control pair engages, two fingers sharing one drain strip, AABB} 1090 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=M10 W=12 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 120 0 0 {name=p37 sig_type=std_logic lab=fn}
C {lab_pin.sym} 580 150 0 1 {name=p38 sig_type=std_logic lab=inp}
C {lab_pin.sym} 620 180 0 0 {name=p39 sig_type=std_logic lab=sourcep}
C {lab_pin.sym} 620 150 0 0 {name=p40 sig_type=std_logic lab=vss}
T {area 6 um2 for 2.5 mV of offset, four fingers in a cross-quad} 690 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 150 0 0 {name=M11 W=12 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 120 0 0 {name=p41 sig_type=std_logic lab=fp}
C {lab_pin.sym} 980 150 0 1 {name=p42 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1020 180 0 0 {name=p43 sig_type=std_logic lab=sourcen}
C {lab_pin.sym} 1020 150 0 0 {name=p44 sig_type=std_logic lab=vss}
T {area 6 um2 for 2.5 mV of offset, four fingers in a cross-quad} 1090 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -150 0 0 {name=M12 W=4 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -120 0 0 {name=p45 sig_type=std_logic lab=fn}
C {lab_pin.sym} 580 -150 0 1 {name=p46 sig_type=std_logic lab=fp}
C {lab_pin.sym} 620 -180 0 0 {name=p47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -150 0 0 {name=p48 sig_type=std_logic lab=vdd}
T {area 2 um2 for 2.5 mV of referred offset, two fingers sharing one drain strip, AABB} 690 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -150 0 0 {name=M13 W=4 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -120 0 0 {name=p49 sig_type=std_logic lab=fp}
C {lab_pin.sym} 980 -150 0 1 {name=p50 sig_type=std_logic lab=fn}
C {lab_pin.sym} 1020 -180 0 0 {name=p51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -150 0 0 {name=p52 sig_type=std_logic lab=vdd}
T {area 2 um2 for 2.5 mV of referred offset, two fingers sharing one drain strip, AABB} 1090 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=M14 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -270 0 0 {name=p53 sig_type=std_logic lab=fn}
C {lab_pin.sym} 580 -300 0 1 {name=p54 sig_type=std_logic lab=clkg}
C {lab_pin.sym} 620 -330 0 0 {name=p55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -300 0 0 {name=p56 sig_type=std_logic lab=vdd}
T {precharges fn within the reset half} 690 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=M15 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -270 0 0 {name=p57 sig_type=std_logic lab=fp}
C {lab_pin.sym} 980 -300 0 1 {name=p58 sig_type=std_logic lab=clkg}
C {lab_pin.sym} 1020 -330 0 0 {name=p59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -300 0 0 {name=p60 sig_type=std_logic lab=vdd}
T {precharges fp within the reset half} 1090 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -300 0 0 {name=M16 W=2 L=0.3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -270 0 0 {name=p71 sig_type=std_logic lab=latch}
C {lab_pin.sym} 1780 -300 0 1 {name=p72 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1820 -330 0 0 {name=p73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 -300 0 0 {name=p74 sig_type=std_logic lab=vdd}
T {long, so the current through the latch while fn and fp fall stays small} 1890 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -150 0 0 {name=M17 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -120 0 0 {name=p75 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1780 -150 0 1 {name=p76 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1820 -180 0 0 {name=p77 sig_type=std_logic lab=latch}
C {lab_pin.sym} 1820 -150 0 0 {name=p78 sig_type=std_logic lab=vdd}
T {weaker than the holding nMOS} 1890 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -150 0 0 {name=M18 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -120 0 0 {name=p79 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2180 -150 0 1 {name=p80 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2220 -180 0 0 {name=p81 sig_type=std_logic lab=latch}
C {lab_pin.sym} 2220 -150 0 0 {name=p82 sig_type=std_logic lab=vdd}
T {weaker than the holding nMOS} 2290 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M19 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=p83 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1780 0 0 1 {name=p84 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1820 30 0 0 {name=p85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=p86 sig_type=std_logic lab=vss}
T {latch pull-down} 1890 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=M20 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=p87 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2180 0 0 1 {name=p88 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2220 30 0 0 {name=p89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 0 0 0 {name=p90 sig_type=std_logic lab=vss}
T {latch pull-down} 2290 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 150 0 0 {name=M21 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 120 0 0 {name=p91 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1780 150 0 1 {name=p92 sig_type=std_logic lab=fn}
C {lab_pin.sym} 1820 180 0 0 {name=p93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 150 0 0 {name=p94 sig_type=std_logic lab=vss}
T {holds outp low until fn has fallen, 2 um against the weak latch supply so fn carries little gate load} 1890 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 150 0 0 {name=M22 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 120 0 0 {name=p95 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2180 150 0 1 {name=p96 sig_type=std_logic lab=fp}
C {lab_pin.sym} 2220 180 0 0 {name=p97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 150 0 0 {name=p98 sig_type=std_logic lab=vss}
T {holds outn low until fp has fallen, 2 um against the weak latch supply so fp carries little gate load} 2290 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -300 0 0 {name=M23 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -270 0 0 {name=p103 sig_type=std_logic lab=qset}
C {lab_pin.sym} 2980 -300 0 1 {name=p104 sig_type=std_logic lab=outn}
C {lab_pin.sym} 3020 -330 0 0 {name=p105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 -300 0 0 {name=p106 sig_type=std_logic lab=vdd}
T {minimum stack, 5 fF load} 3090 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -150 0 0 {name=M24 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -120 0 0 {name=p107 sig_type=std_logic lab=q}
C {lab_pin.sym} 2980 -150 0 1 {name=p108 sig_type=std_logic lab=qbar}
C {lab_pin.sym} 3020 -180 0 0 {name=p109 sig_type=std_logic lab=qset}
C {lab_pin.sym} 3020 -150 0 0 {name=p110 sig_type=std_logic lab=vdd}
T {minimum stack, 5 fF load} 3090 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=M25 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=p111 sig_type=std_logic lab=q}
C {lab_pin.sym} 2980 0 0 1 {name=p112 sig_type=std_logic lab=outn}
C {lab_pin.sym} 3020 30 0 0 {name=p113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 0 0 0 {name=p114 sig_type=std_logic lab=vss}
T {minimum width} 3090 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 150 0 0 {name=M26 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 120 0 0 {name=p115 sig_type=std_logic lab=q}
C {lab_pin.sym} 2980 150 0 1 {name=p116 sig_type=std_logic lab=qbar}
C {lab_pin.sym} 3020 180 0 0 {name=p117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 150 0 0 {name=p118 sig_type=std_logic lab=vss}
T {minimum width} 3090 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -300 0 0 {name=M27 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 -270 0 0 {name=p119 sig_type=std_logic lab=qreset}
C {lab_pin.sym} 3380 -300 0 1 {name=p120 sig_type=std_logic lab=outp}
C {lab_pin.sym} 3420 -330 0 0 {name=p121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3420 -300 0 0 {name=p122 sig_type=std_logic lab=vdd}
T {minimum stack} 3490 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -150 0 0 {name=M28 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 -120 0 0 {name=p123 sig_type=std_logic lab=qbar}
C {lab_pin.sym} 3380 -150 0 1 {name=p124 sig_type=std_logic lab=q}
C {lab_pin.sym} 3420 -180 0 0 {name=p125 sig_type=std_logic lab=qreset}
C {lab_pin.sym} 3420 -150 0 0 {name=p126 sig_type=std_logic lab=vdd}
T {minimum stack} 3490 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 0 0 0 {name=M29 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 -30 0 0 {name=p127 sig_type=std_logic lab=qbar}
C {lab_pin.sym} 3380 0 0 1 {name=p128 sig_type=std_logic lab=outp}
C {lab_pin.sym} 3420 30 0 0 {name=p129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3420 0 0 0 {name=p130 sig_type=std_logic lab=vss}
T {minimum width} 3490 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 150 0 0 {name=M30 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 120 0 0 {name=p131 sig_type=std_logic lab=qbar}
C {lab_pin.sym} 3380 150 0 1 {name=p132 sig_type=std_logic lab=q}
C {lab_pin.sym} 3420 180 0 0 {name=p133 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3420 150 0 0 {name=p134 sig_type=std_logic lab=vss}
T {minimum width} 3490 120 0 0 0.2 0.2 {}
