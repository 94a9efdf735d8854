v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bacelle__c2_sym_1 symmetric C-element} -320 -480 0 0 0.5 0.5 {}
C {devices/ipin.sym} -260 -360 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -260 -330 0 0 {name=p2 lab=B}
C {devices/opin.sym} -300 -300 0 0 {name=p3 lab=Q}
C {devices/iopin.sym} -300 -260 0 0 {name=p4 lab=VPWR}
C {devices/iopin.sym} -300 -230 0 0 {name=p5 lab=VGND}
C {devices/iopin.sym} -300 -200 0 0 {name=p6 lab=VPB}
C {devices/iopin.sym} -300 -170 0 0 {name=p7 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MPA
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 lab=QN}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l2 lab=PM1}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l3 lab=A}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 0 -180 0 0 {name=MPB
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l5 lab=PM1}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l6 lab=VPWR}
C {devices/lab_pin.sym} -20 -180 0 0 {name=l7 lab=B}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l8 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MPB2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l9 lab=QN}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l10 lab=PM2}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l11 lab=B}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l12 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 200 -180 0 0 {name=MPA2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -210 0 1 {name=l13 lab=PM2}
C {devices/lab_pin.sym} 220 -150 0 1 {name=l14 lab=VPWR}
C {devices/lab_pin.sym} 180 -180 0 0 {name=l15 lab=A}
C {devices/lab_pin.sym} 220 -180 0 1 {name=l16 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 400 -240 0 0 {name=MPQ
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l17 lab=PM1}
C {devices/lab_pin.sym} 420 -210 0 1 {name=l18 lab=PM2}
C {devices/lab_pin.sym} 380 -240 0 0 {name=l19 lab=Q}
C {devices/lab_pin.sym} 420 -240 0 1 {name=l20 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MNA
W=0.36
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=special_nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 30 0 1 {name=l21 lab=QN}
C {devices/lab_pin.sym} 20 90 0 1 {name=l22 lab=NM1}
C {devices/lab_pin.sym} -20 60 0 0 {name=l23 lab=A}
C {devices/lab_pin.sym} 20 60 0 1 {name=l24 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 0 180 0 0 {name=MNB
W=0.36
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=special_nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 150 0 1 {name=l25 lab=NM1}
C {devices/lab_pin.sym} 20 210 0 1 {name=l26 lab=VGND}
C {devices/lab_pin.sym} -20 180 0 0 {name=l27 lab=B}
C {devices/lab_pin.sym} 20 180 0 1 {name=l28 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=MNB2
W=0.36
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=special_nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 30 0 1 {name=l29 lab=QN}
C {devices/lab_pin.sym} 220 90 0 1 {name=l30 lab=NM2}
C {devices/lab_pin.sym} 180 60 0 0 {name=l31 lab=B}
C {devices/lab_pin.sym} 220 60 0 1 {name=l32 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 200 180 0 0 {name=MNA2
W=0.36
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=special_nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 150 0 1 {name=l33 lab=NM2}
C {devices/lab_pin.sym} 220 210 0 1 {name=l34 lab=VGND}
C {devices/lab_pin.sym} 180 180 0 0 {name=l35 lab=A}
C {devices/lab_pin.sym} 220 180 0 1 {name=l36 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=MNQ
W=0.36
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=special_nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 90 0 1 {name=l37 lab=NM1}
C {devices/lab_pin.sym} 420 150 0 1 {name=l38 lab=NM2}
C {devices/lab_pin.sym} 380 120 0 0 {name=l39 lab=Q}
C {devices/lab_pin.sym} 420 120 0 1 {name=l40 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 640 -240 0 0 {name=MPOUT
W=0.675
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 660 -270 0 1 {name=l41 lab=VPWR}
C {devices/lab_pin.sym} 660 -210 0 1 {name=l42 lab=Q}
C {devices/lab_pin.sym} 620 -240 0 0 {name=l43 lab=QN}
C {devices/lab_pin.sym} 660 -240 0 1 {name=l44 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 640 120 0 0 {name=MNOUT
W=0.65
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 660 90 0 1 {name=l45 lab=Q}
C {devices/lab_pin.sym} 660 150 0 1 {name=l46 lab=VGND}
C {devices/lab_pin.sym} 620 120 0 0 {name=l47 lab=QN}
C {devices/lab_pin.sym} 660 120 0 1 {name=l48 lab=VNB}
