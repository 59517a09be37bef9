v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -40 0 0 {name=pvin lab=vin}
C {devices/iopin.sym} 40 -80 0 0 {name=pvout lab=vout}
C {devices/ipin.sym} 40 -120 0 0 {name=psample lab=sample}
C {devices/iopin.sym} 40 -160 0 0 {name=pvdd lab=vdd}
C {devices/iopin.sym} 40 -200 0 0 {name=pvss lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -100 0 0 {name=M1
L=0.5
W=6
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l2 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l3 sig_type=std_logic lab=sampleb}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {sampleb inverter pull-up, 5 V device because Miller overshoot takes sampleb past vdd, three times the pull-down for a sub-ns edge into M5} 240 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 -100 0 0 {name=M2
L=0.5
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -130 0 1 {name=l5 sig_type=std_logic lab=sampleb}
C {devices/lab_pin.sym} 540 -100 0 0 {name=l6 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 580 -70 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 -100 0 1 {name=l8 sig_type=std_logic lab=vss}
T {sampleb inverter pull-down, 5 V device for the same overshoot, holds sampleb low against the kick from M5 as tracking starts} 500 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 820 -100 0 0 {name=M3
L=0.5
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 840 -130 0 1 {name=l9 sig_type=std_logic lab=bottom}
C {devices/lab_pin.sym} 800 -100 0 0 {name=l10 sig_type=std_logic lab=grounding}
C {devices/lab_pin.sym} 840 -70 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 840 -100 0 1 {name=l12 sig_type=std_logic lab=vss}
T {grounds the bottom plate until the gate has turned M6 on, 4 um so it sinks the charge that the gate draws from the capacitor and the plate never dips below ground} 760 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1080 -100 0 0 {name=M4
L=0.5
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 -130 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 -100 0 0 {name=l14 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1100 -70 0 1 {name=l15 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1100 -100 0 1 {name=l16 sig_type=std_logic lab=top}
T {charges the capacitor to vdd over the 10 hold cycles, 5 V device because gate-to-top reaches vdd + 1.5 V as the gate falls} 1020 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1340 -100 0 0 {name=M5
L=0.5
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 -130 0 1 {name=l17 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1320 -100 0 0 {name=l18 sig_type=std_logic lab=sampleb}
C {devices/lab_pin.sym} 1360 -70 0 1 {name=l19 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1360 -100 0 1 {name=l20 sig_type=std_logic lab=top}
T {connects the capacitor to the gate, top reaches vdd + 1.5 V over a grounded gate} 1280 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -100 0 0 {name=M10
L=0.5
W=0.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -130 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l48 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1620 -70 0 1 {name=l49 sig_type=std_logic lab=grounding}
C {devices/lab_pin.sym} 1620 -100 0 1 {name=l50 sig_type=std_logic lab=vdd}
T {grounding inverter pull-up, 5 V device because its input is the boosted gate, near the smallest size so it loads the gate little} 1540 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1860 -100 0 0 {name=M11
L=0.5
W=0.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1880 -130 0 1 {name=l51 sig_type=std_logic lab=grounding}
C {devices/lab_pin.sym} 1840 -100 0 0 {name=l52 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1880 -70 0 1 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1880 -100 0 1 {name=l54 sig_type=std_logic lab=vss}
T {grounding inverter pull-down, releases the bottom plate only once the gate has risen past its threshold, near the smallest size so it loads the gate little} 1800 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -320 0 0 {name=M6
L=0.5
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -350 0 1 {name=l21 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 280 -320 0 0 {name=l22 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 320 -290 0 1 {name=l23 sig_type=std_logic lab=bottom}
C {devices/lab_pin.sym} 320 -320 0 1 {name=l24 sig_type=std_logic lab=vss}
T {connects the bottom plate to vin, boosted gate exceeds 1.98 V to bulk} 240 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 -320 0 0 {name=M7
L=0.5
W=28
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -350 0 1 {name=l25 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 540 -320 0 0 {name=l26 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 580 -290 0 1 {name=l27 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 580 -320 0 1 {name=l28 sig_type=std_logic lab=vss}
T {main switch, 28 um so that its on-resistance, which follows the input through the body effect, leaves the third harmonic of a full-scale sine near Nyquist below -70 dBc with the capacitor beside it, drain on vout for the smaller junction} 500 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 820 -320 0 0 {name=M8
L=0.5
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 840 -350 0 1 {name=l29 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 800 -320 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 840 -290 0 1 {name=l31 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 840 -320 0 1 {name=l32 sig_type=std_logic lab=vss}
T {gate pull-down cascode, keeps the boosted gate off M9 and pulls it down within 1 ns} 760 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 -320 0 0 {name=M9
L=0.5
W=8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 -350 0 1 {name=l33 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 1060 -320 0 0 {name=l34 sig_type=std_logic lab=sampleb}
C {devices/lab_pin.sym} 1100 -290 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 -320 0 1 {name=l36 sig_type=std_logic lab=vss}
T {gate pull-down, 5 V device because its gate is sampleb, strong enough that a full-scale input step cannot kick the gate on} 1020 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 -320 0 0 {name=C1 model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1340 -350 0 1 {name=l37 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1340 -290 0 1 {name=l38 sig_type=std_logic lab=bottom}
T {bootstrap capacitor 1.35 pF, 25 times the switch's gate, so that the boost stays near vdd and the share that the input-dependent gate capacitance takes leaves the third harmonic below -70 dBc at fs_cold, the worst crossing} 1280 -270 0 0 0.2 0.2 {}
