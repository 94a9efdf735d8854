v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bacelle__c2_weak_1 weak-feedback C-element} -320 -380 0 0 0.5 0.5 {}
N 20 -260 20 -230 {lab=VPWR}
N 20 -170 20 -140 {lab=PMID}
N 20 -80 20 -40 {lab=QN}
N 20 20 20 50 {lab=NMID}
N 20 110 20 140 {lab=VGND}
N -40 -200 -20 -200 {lab=A}
N -40 -110 -20 -110 {lab=B}
N -40 -10 -20 -10 {lab=B}
N -40 80 -20 80 {lab=A}
N 20 -200 60 -200 {lab=VPB}
N 20 -110 60 -110 {lab=VPB}
N 20 -10 60 -10 {lab=VNB}
N 20 80 60 80 {lab=VNB}
N 20 -60 160 -60 {lab=QN}
N 160 -110 160 -10 {lab=QN}
N 200 -170 200 -140 {lab=VPWR}
N 200 -80 200 -40 {lab=Q}
N 200 20 200 50 {lab=VGND}
N 200 -110 240 -110 {lab=VPB}
N 200 -10 240 -10 {lab=VNB}
N 200 -60 340 -60 {lab=Q}
N 340 -110 340 -10 {lab=Q}
N 380 -170 380 -140 {lab=VPWR}
N 380 -80 380 -40 {lab=QN}
N 380 20 380 50 {lab=VGND}
N 380 -110 420 -110 {lab=VPB}
N 380 -10 420 -10 {lab=VNB}
N 380 -60 420 -60 {lab=QN}
N 560 -260 560 -230 {lab=VPWR}
N 560 -170 560 -140 {lab=PMID2}
N 560 -80 560 -40 {lab=QN}
N 500 -200 520 -200 {lab=A}
N 500 -110 520 -110 {lab=B}
N 560 -200 600 -200 {lab=VPB}
N 560 -110 600 -110 {lab=VPB}
C {devices/ipin.sym} -260 -200 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -260 -170 0 0 {name=p2 lab=B}
C {devices/opin.sym} -300 -140 0 0 {name=p3 lab=Q}
C {devices/iopin.sym} -300 -100 0 0 {name=p4 lab=VPWR}
C {devices/iopin.sym} -300 -70 0 0 {name=p5 lab=VGND}
C {devices/iopin.sym} -300 -40 0 0 {name=p6 lab=VPB}
C {devices/iopin.sym} -300 -10 0 0 {name=p7 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPA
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
C {sky130_fd_pr/pfet_01v8.sym} 0 -110 0 0 {name=MPB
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
C {sky130_fd_pr/pfet_01v8.sym} 540 -200 0 0 {name=MPA2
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
C {sky130_fd_pr/pfet_01v8.sym} 540 -110 0 0 {name=MPB2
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
C {sky130_fd_pr/nfet_01v8.sym} 0 -10 0 0 {name=MNB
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
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=MNA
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
C {sky130_fd_pr/pfet_01v8.sym} 180 -110 0 0 {name=MPOUT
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
C {sky130_fd_pr/nfet_01v8.sym} 180 -10 0 0 {name=MNOUT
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
C {sky130_fd_pr/pfet_01v8.sym} 360 -110 0 0 {name=MPKEEP
W=0.42
L=1.70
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
C {sky130_fd_pr/nfet_01v8.sym} 360 -10 0 0 {name=MNKEEP
W=0.42
L=1.70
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
C {devices/lab_pin.sym} 20 -260 0 1 {name=l1 lab=VPWR}
C {devices/lab_pin.sym} 20 140 0 1 {name=l2 lab=VGND}
C {devices/lab_pin.sym} -40 -200 0 0 {name=l3 lab=A}
C {devices/lab_pin.sym} -40 -110 0 0 {name=l4 lab=B}
C {devices/lab_pin.sym} -40 -10 0 0 {name=l5 lab=B}
C {devices/lab_pin.sym} -40 80 0 0 {name=l6 lab=A}
C {devices/lab_pin.sym} 60 -200 0 1 {name=l7 lab=VPB}
C {devices/lab_pin.sym} 60 -110 0 1 {name=l8 lab=VPB}
C {devices/lab_pin.sym} 60 -10 0 1 {name=l9 lab=VNB}
C {devices/lab_pin.sym} 60 80 0 1 {name=l10 lab=VNB}
C {devices/lab_wire.sym} 20 -150 3 0 {name=l11 lab=PMID}
C {devices/lab_wire.sym} 20 40 3 0 {name=l12 lab=NMID}
C {devices/lab_wire.sym} 100 -60 0 0 {name=l13 lab=QN}
C {devices/lab_pin.sym} 200 -170 0 1 {name=l14 lab=VPWR}
C {devices/lab_pin.sym} 200 50 0 1 {name=l15 lab=VGND}
C {devices/lab_pin.sym} 240 -110 0 1 {name=l16 lab=VPB}
C {devices/lab_pin.sym} 240 -10 0 1 {name=l17 lab=VNB}
C {devices/lab_wire.sym} 270 -60 0 0 {name=l18 lab=Q}
C {devices/lab_pin.sym} 380 -170 0 1 {name=l19 lab=VPWR}
C {devices/lab_pin.sym} 380 50 0 1 {name=l20 lab=VGND}
C {devices/lab_pin.sym} 420 -110 0 1 {name=l21 lab=VPB}
C {devices/lab_pin.sym} 420 -10 0 1 {name=l22 lab=VNB}
C {devices/lab_pin.sym} 420 -60 0 1 {name=l23 lab=QN}
C {devices/lab_pin.sym} 560 -260 0 1 {name=l24 lab=VPWR}
C {devices/lab_pin.sym} 500 -200 0 0 {name=l25 lab=A}
C {devices/lab_pin.sym} 500 -110 0 0 {name=l26 lab=B}
C {devices/lab_pin.sym} 600 -200 0 1 {name=l27 lab=VPB}
C {devices/lab_pin.sym} 600 -110 0 1 {name=l28 lab=VPB}
C {devices/lab_wire.sym} 560 -150 3 0 {name=l29 lab=PMID2}
C {devices/lab_pin.sym} 560 -40 0 1 {name=l30 lab=QN}
