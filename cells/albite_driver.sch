v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 40 -40 0 0 {name=pin lab=in}
C {devices/opin.sym} 40 -80 0 0 {name=pout lab=out}
C {devices/iopin.sym} 40 -120 0 0 {name=pvrefp lab=vrefp}
C {devices/iopin.sym} 40 -160 0 0 {name=pvrefn lab=vrefn}
C {devices/iopin.sym} 40 -200 0 0 {name=pvdd lab=vdd}
C {devices/iopin.sym} 40 -240 0 0 {name=pvss lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=M1
L=0.15
W=3
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l2 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l3 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {sharp edge into the output stage, which keeps the shoot-through between vrefp and vrefn short} 240 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -100 0 0 {name=M2
L=0.15
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -130 0 1 {name=l5 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 540 -100 0 0 {name=l6 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 580 -70 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 -100 0 1 {name=l8 sig_type=std_logic lab=vss}
T {sharp edge into the output stage, which keeps the shoot-through between vrefp and vrefn short} 500 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 -100 0 0 {name=M3
L=0.15
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 840 -130 0 1 {name=l9 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 800 -100 0 0 {name=l10 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 840 -70 0 1 {name=l11 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 840 -100 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {settles 80 fF to 1/4 LSB well inside 12 ns at ss_cold} 760 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -100 0 0 {name=M4
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 -130 0 1 {name=l13 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1060 -100 0 0 {name=l14 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 1100 -70 0 1 {name=l15 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 1100 -100 0 1 {name=l16 sig_type=std_logic lab=vss}
T {settles 80 fF to 1/4 LSB well inside 12 ns at ss_cold} 1020 -50 0 0 0.2 0.2 {}
C {devices/capa.sym} 1340 -100 0 0 {name=C1
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1340 -130 0 1 {name=l17 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 1340 -70 0 1 {name=l18 sig_type=std_logic lab=vss}
T {estimated wire load} 1280 -50 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 -320 0 0 {name=C2
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 300 -350 0 1 {name=l19 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 300 -290 0 1 {name=l20 sig_type=std_logic lab=vss}
T {estimated wire load} 240 -270 0 0 0.2 0.2 {}
