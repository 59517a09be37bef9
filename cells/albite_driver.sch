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
L=0.35
W=1.26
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
T {1.26/0.35 um. The long channel holds its off current with in high to picoamperes at ff_hot, and the width lifts the output gates in time for the falling edge} 240 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -100 0 0 {name=M2
L=0.18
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
C {devices/lab_pin.sym} 580 -130 0 1 {name=l5 sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 540 -100 0 0 {name=l6 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 580 -70 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 -100 0 1 {name=l8 sig_type=std_logic lab=vss}
T {0.42/0.18 um. Just past minimum length, which holds its off current with in low to picoamperes at ff_hot, and strong enough to pull the output gates down for the rising edge} 500 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 -100 0 0 {name=M3
L=0.15
W=4.2
nf=2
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
T {4.2/0.15 um in two fingers, which settle the octet and its strip within 1 mV of vrefp in 2.0 ns at ss_cold. Off, its gate sits vdd less vrefp above its source, 0.48 V at ff_hot, so minimum length holds it off} 760 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -100 0 0 {name=M4
L=0.15
W=1.26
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
T {1.26/0.15 um, which settles the octet within 1 mV of vrefn in 2.0 ns at ss_cold. Off, its gate sits 0.3 V below its source, so minimum length holds it off} 1020 -50 0 0 0.2 0.2 {}
