v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -40 0 0 {name=ptop_p lab=top_p}
C {devices/iopin.sym} 40 -80 0 0 {name=ptop_n lab=top_n}
C {devices/iopin.sym} 40 -120 0 0 {name=psub_p lab=sub_p}
C {devices/iopin.sym} 40 -160 0 0 {name=psub_n lab=sub_n}
C {devices/ipin.sym} 40 -200 0 0 {name=psample lab=sample}
C {devices/iopin.sym} 40 -240 0 0 {name=pvdd lab=vdd}
C {devices/iopin.sym} 40 -280 0 0 {name=pvss lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=M1
L=0.25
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
C {devices/lab_pin.sym} 320 -130 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l2 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l3 sig_type=std_logic lab=sample_b}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {sample inverter pull-up, 0.25 um long because at 0.15 um it leaks 37 nA at ff_hot while sample is high} 240 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -100 0 0 {name=M2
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
C {devices/lab_pin.sym} 580 -130 0 1 {name=l5 sig_type=std_logic lab=sample_b}
C {devices/lab_pin.sym} 540 -100 0 0 {name=l6 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 580 -70 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 -100 0 1 {name=l8 sig_type=std_logic lab=vss}
T {sample inverter pull-down, minimum device} 500 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 -100 0 0 {name=M3
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 840 -130 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 -100 0 0 {name=l10 sig_type=std_logic lab=sample_b}
C {devices/lab_pin.sym} 840 -70 0 1 {name=l11 sig_type=std_logic lab=short_stack}
C {devices/lab_pin.sym} 840 -100 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {short NOR pull-up, twice the inverter's for the series stack} 760 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -100 0 0 {name=M4
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 1100 -130 0 1 {name=l13 sig_type=std_logic lab=short_stack}
C {devices/lab_pin.sym} 1060 -100 0 0 {name=l14 sig_type=std_logic lab=join_late}
C {devices/lab_pin.sym} 1100 -70 0 1 {name=l15 sig_type=std_logic lab=short}
C {devices/lab_pin.sym} 1100 -100 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {short NOR pull-up, twice the inverter's for the series stack} 1020 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 -100 0 0 {name=M5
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
C {devices/lab_pin.sym} 1360 -130 0 1 {name=l17 sig_type=std_logic lab=short}
C {devices/lab_pin.sym} 1320 -100 0 0 {name=l18 sig_type=std_logic lab=sample_b}
C {devices/lab_pin.sym} 1360 -70 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1360 -100 0 1 {name=l20 sig_type=std_logic lab=vss}
T {short NOR pull-down, minimum device} 1280 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -100 0 0 {name=M6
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
C {devices/lab_pin.sym} 1620 -130 0 1 {name=l21 sig_type=std_logic lab=short}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l22 sig_type=std_logic lab=join_late}
C {devices/lab_pin.sym} 1620 -70 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 -100 0 1 {name=l24 sig_type=std_logic lab=vss}
T {short NOR pull-down, minimum device} 1540 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -360 0 0 {name=M7
L=0.25
W=1.68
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
C {devices/lab_pin.sym} 320 -390 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -360 0 0 {name=l26 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l27 sig_type=std_logic lab=join_stack}
C {devices/lab_pin.sym} 320 -360 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {join NOR pull-up, twice the inverter's for the series stack, 0.25 um long because at 0.15 um the stack leaks 1.5 nA at ff_hot while sample is high} 240 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -360 0 0 {name=M8
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 580 -390 0 1 {name=l29 sig_type=std_logic lab=join_stack}
C {devices/lab_pin.sym} 540 -360 0 0 {name=l30 sig_type=std_logic lab=short_late}
C {devices/lab_pin.sym} 580 -330 0 1 {name=l31 sig_type=std_logic lab=join}
C {devices/lab_pin.sym} 580 -360 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {join NOR pull-up, twice the inverter's for the series stack} 500 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 -360 0 0 {name=M9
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
C {devices/lab_pin.sym} 840 -390 0 1 {name=l33 sig_type=std_logic lab=join}
C {devices/lab_pin.sym} 800 -360 0 0 {name=l34 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 840 -330 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 840 -360 0 1 {name=l36 sig_type=std_logic lab=vss}
T {join NOR pull-down, minimum device} 760 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -360 0 0 {name=M10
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
C {devices/lab_pin.sym} 1100 -390 0 1 {name=l37 sig_type=std_logic lab=join}
C {devices/lab_pin.sym} 1060 -360 0 0 {name=l38 sig_type=std_logic lab=short_late}
C {devices/lab_pin.sym} 1100 -330 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 -360 0 1 {name=l40 sig_type=std_logic lab=vss}
T {join NOR pull-down, minimum device} 1020 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -360 0 0 {name=M11
L=1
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
C {devices/lab_pin.sym} 1360 -390 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 -360 0 0 {name=l42 sig_type=std_logic lab=short}
C {devices/lab_pin.sym} 1360 -330 0 1 {name=l43 sig_type=std_logic lab=short_delay1}
C {devices/lab_pin.sym} 1360 -360 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {short delay stage, 1 um length for about 0.5 ns a stage} 1280 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -360 0 0 {name=M12
L=1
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
C {devices/lab_pin.sym} 1620 -390 0 1 {name=l45 sig_type=std_logic lab=short_delay1}
C {devices/lab_pin.sym} 1580 -360 0 0 {name=l46 sig_type=std_logic lab=short}
C {devices/lab_pin.sym} 1620 -330 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 -360 0 1 {name=l48 sig_type=std_logic lab=vss}
T {short delay stage, 1 um length for about 0.5 ns a stage} 1540 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -620 0 0 {name=M13
L=1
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
C {devices/lab_pin.sym} 320 -650 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -620 0 0 {name=l50 sig_type=std_logic lab=short_delay1}
C {devices/lab_pin.sym} 320 -590 0 1 {name=l51 sig_type=std_logic lab=short_delay2}
C {devices/lab_pin.sym} 320 -620 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {short delay stage, 1 um length for about 0.5 ns a stage} 240 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -620 0 0 {name=M14
L=1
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
C {devices/lab_pin.sym} 580 -650 0 1 {name=l53 sig_type=std_logic lab=short_delay2}
C {devices/lab_pin.sym} 540 -620 0 0 {name=l54 sig_type=std_logic lab=short_delay1}
C {devices/lab_pin.sym} 580 -590 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 -620 0 1 {name=l56 sig_type=std_logic lab=vss}
T {short delay stage, 1 um length for about 0.5 ns a stage} 500 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 -620 0 0 {name=M15
L=1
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
C {devices/lab_pin.sym} 840 -650 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 -620 0 0 {name=l58 sig_type=std_logic lab=short_delay2}
C {devices/lab_pin.sym} 840 -590 0 1 {name=l59 sig_type=std_logic lab=short_delay3}
C {devices/lab_pin.sym} 840 -620 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {short delay stage, 1 um length for about 0.5 ns a stage} 760 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -620 0 0 {name=M16
L=1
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
C {devices/lab_pin.sym} 1100 -650 0 1 {name=l61 sig_type=std_logic lab=short_delay3}
C {devices/lab_pin.sym} 1060 -620 0 0 {name=l62 sig_type=std_logic lab=short_delay2}
C {devices/lab_pin.sym} 1100 -590 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 -620 0 1 {name=l64 sig_type=std_logic lab=vss}
T {short delay stage, 1 um length for about 0.5 ns a stage} 1020 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -620 0 0 {name=M17
L=1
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
C {devices/lab_pin.sym} 1360 -650 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 -620 0 0 {name=l66 sig_type=std_logic lab=short_delay3}
C {devices/lab_pin.sym} 1360 -590 0 1 {name=l67 sig_type=std_logic lab=short_late}
C {devices/lab_pin.sym} 1360 -620 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {short delay stage, 1 um length for about 0.5 ns a stage} 1280 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -620 0 0 {name=M18
L=1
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
C {devices/lab_pin.sym} 1620 -650 0 1 {name=l69 sig_type=std_logic lab=short_late}
C {devices/lab_pin.sym} 1580 -620 0 0 {name=l70 sig_type=std_logic lab=short_delay3}
C {devices/lab_pin.sym} 1620 -590 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 -620 0 1 {name=l72 sig_type=std_logic lab=vss}
T {short delay stage, 1 um length for about 0.5 ns a stage} 1540 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -880 0 0 {name=M19
L=1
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
C {devices/lab_pin.sym} 320 -910 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -880 0 0 {name=l74 sig_type=std_logic lab=join}
C {devices/lab_pin.sym} 320 -850 0 1 {name=l75 sig_type=std_logic lab=join_delay1}
C {devices/lab_pin.sym} 320 -880 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {join delay stage, 1 um length for about 0.5 ns a stage} 240 -830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -880 0 0 {name=M20
L=1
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
C {devices/lab_pin.sym} 580 -910 0 1 {name=l77 sig_type=std_logic lab=join_delay1}
C {devices/lab_pin.sym} 540 -880 0 0 {name=l78 sig_type=std_logic lab=join}
C {devices/lab_pin.sym} 580 -850 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 -880 0 1 {name=l80 sig_type=std_logic lab=vss}
T {join delay stage, 1 um length for about 0.5 ns a stage} 500 -830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 -880 0 0 {name=M21
L=1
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
C {devices/lab_pin.sym} 840 -910 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 -880 0 0 {name=l82 sig_type=std_logic lab=join_delay1}
C {devices/lab_pin.sym} 840 -850 0 1 {name=l83 sig_type=std_logic lab=join_delay2}
C {devices/lab_pin.sym} 840 -880 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {join delay stage, 1 um length for about 0.5 ns a stage} 760 -830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -880 0 0 {name=M22
L=1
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
C {devices/lab_pin.sym} 1100 -910 0 1 {name=l85 sig_type=std_logic lab=join_delay2}
C {devices/lab_pin.sym} 1060 -880 0 0 {name=l86 sig_type=std_logic lab=join_delay1}
C {devices/lab_pin.sym} 1100 -850 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 -880 0 1 {name=l88 sig_type=std_logic lab=vss}
T {join delay stage, 1 um length for about 0.5 ns a stage} 1020 -830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -880 0 0 {name=M23
L=1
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
C {devices/lab_pin.sym} 1360 -910 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 -880 0 0 {name=l90 sig_type=std_logic lab=join_delay2}
C {devices/lab_pin.sym} 1360 -850 0 1 {name=l91 sig_type=std_logic lab=join_delay3}
C {devices/lab_pin.sym} 1360 -880 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {join delay stage, 1 um length for about 0.5 ns a stage} 1280 -830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -880 0 0 {name=M24
L=1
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
C {devices/lab_pin.sym} 1620 -910 0 1 {name=l93 sig_type=std_logic lab=join_delay3}
C {devices/lab_pin.sym} 1580 -880 0 0 {name=l94 sig_type=std_logic lab=join_delay2}
C {devices/lab_pin.sym} 1620 -850 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 -880 0 1 {name=l96 sig_type=std_logic lab=vss}
T {join delay stage, 1 um length for about 0.5 ns a stage} 1540 -830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -1140 0 0 {name=M25
L=1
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
C {devices/lab_pin.sym} 320 -1170 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -1140 0 0 {name=l98 sig_type=std_logic lab=join_delay3}
C {devices/lab_pin.sym} 320 -1110 0 1 {name=l99 sig_type=std_logic lab=join_late}
C {devices/lab_pin.sym} 320 -1140 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {join delay stage, 1 um length for about 0.5 ns a stage} 240 -1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -1140 0 0 {name=M26
L=1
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
C {devices/lab_pin.sym} 580 -1170 0 1 {name=l101 sig_type=std_logic lab=join_late}
C {devices/lab_pin.sym} 540 -1140 0 0 {name=l102 sig_type=std_logic lab=join_delay3}
C {devices/lab_pin.sym} 580 -1110 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 -1140 0 1 {name=l104 sig_type=std_logic lab=vss}
T {join delay stage, 1 um length for about 0.5 ns a stage} 500 -1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 -1140 0 0 {name=M27
L=0.25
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
C {devices/lab_pin.sym} 840 -1170 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 -1140 0 0 {name=l106 sig_type=std_logic lab=short}
C {devices/lab_pin.sym} 840 -1110 0 1 {name=l107 sig_type=std_logic lab=short_b}
C {devices/lab_pin.sym} 840 -1140 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {short complement for the pMOS half of the short gate, 0.25 um long because at 0.15 um it leaks 37 nA at ff_hot while sample is high} 760 -1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -1140 0 0 {name=M28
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
C {devices/lab_pin.sym} 1100 -1170 0 1 {name=l109 sig_type=std_logic lab=short_b}
C {devices/lab_pin.sym} 1060 -1140 0 0 {name=l110 sig_type=std_logic lab=short}
C {devices/lab_pin.sym} 1100 -1110 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 -1140 0 1 {name=l112 sig_type=std_logic lab=vss}
T {short complement pull-down, minimum device} 1020 -1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -1140 0 0 {name=M29
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 1360 -1170 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 -1140 0 0 {name=l114 sig_type=std_logic lab=join}
C {devices/lab_pin.sym} 1360 -1110 0 1 {name=l115 sig_type=std_logic lab=join_b}
C {devices/lab_pin.sym} 1360 -1140 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {join complement, twice the short complement's because it drives both pMOS halves of the join gates} 1280 -1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -1140 0 0 {name=M30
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -1170 0 1 {name=l117 sig_type=std_logic lab=join_b}
C {devices/lab_pin.sym} 1580 -1140 0 0 {name=l118 sig_type=std_logic lab=join}
C {devices/lab_pin.sym} 1620 -1110 0 1 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 -1140 0 1 {name=l120 sig_type=std_logic lab=vss}
T {join complement, twice the short complement's because it drives both pMOS halves of the join gates} 1540 -1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -1400 0 0 {name=M31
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -1430 0 1 {name=l121 sig_type=std_logic lab=sub_p}
C {devices/lab_pin.sym} 280 -1400 0 0 {name=l122 sig_type=std_logic lab=short}
C {devices/lab_pin.sym} 320 -1370 0 1 {name=l123 sig_type=std_logic lab=sub_n}
C {devices/lab_pin.sym} 320 -1400 0 1 {name=l124 sig_type=std_logic lab=vss}
T {short gate nMOS, low threshold like the join gates', carries the sub-arrays' levels below about 0.8 V} 240 -1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -1400 0 0 {name=M32
L=0.35
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -1430 0 1 {name=l125 sig_type=std_logic lab=sub_p}
C {devices/lab_pin.sym} 540 -1400 0 0 {name=l126 sig_type=std_logic lab=short_b}
C {devices/lab_pin.sym} 580 -1370 0 1 {name=l127 sig_type=std_logic lab=sub_n}
C {devices/lab_pin.sym} 580 -1400 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {short gate pMOS, low threshold at the shortest lvt length, carries the levels above about 0.8 V, near 0.9 V alone at 1.62 V and -40 C} 500 -1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 -1400 0 0 {name=M33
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 840 -1430 0 1 {name=l129 sig_type=std_logic lab=sub_p}
C {devices/lab_pin.sym} 800 -1400 0 0 {name=l130 sig_type=std_logic lab=join}
C {devices/lab_pin.sym} 840 -1370 0 1 {name=l131 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 840 -1400 0 1 {name=l132 sig_type=std_logic lab=vss}
T {join gate nMOS, low threshold, carries plate levels below about 0.8 V at 1.62 V and -40 C} 760 -1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 -1400 0 0 {name=M34
L=0.35
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 -1430 0 1 {name=l133 sig_type=std_logic lab=sub_p}
C {devices/lab_pin.sym} 1060 -1400 0 0 {name=l134 sig_type=std_logic lab=join_b}
C {devices/lab_pin.sym} 1100 -1370 0 1 {name=l135 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 1100 -1400 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {join gate pMOS, low threshold at the shortest lvt length, carries plate levels above about 0.8 V, near 0.9 V alone at 1.62 V and -40 C} 1020 -1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1340 -1400 0 0 {name=M35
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 -1430 0 1 {name=l137 sig_type=std_logic lab=sub_n}
C {devices/lab_pin.sym} 1320 -1400 0 0 {name=l138 sig_type=std_logic lab=join}
C {devices/lab_pin.sym} 1360 -1370 0 1 {name=l139 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 1360 -1400 0 1 {name=l140 sig_type=std_logic lab=vss}
T {join gate nMOS, low threshold, carries plate levels below about 0.8 V at 1.62 V and -40 C} 1280 -1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -1400 0 0 {name=M36
L=0.35
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -1430 0 1 {name=l141 sig_type=std_logic lab=sub_n}
C {devices/lab_pin.sym} 1580 -1400 0 0 {name=l142 sig_type=std_logic lab=join_b}
C {devices/lab_pin.sym} 1620 -1370 0 1 {name=l143 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 1620 -1400 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {join gate pMOS, low threshold at the shortest lvt length, carries plate levels above about 0.8 V, near 0.9 V alone at 1.62 V and -40 C} 1540 -1350 0 0 0.2 0.2 {}
